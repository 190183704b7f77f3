* vultar_binv_1 stand-in that ngspice rejects, an instance of a subcircuit the kit does not have
.subckt vultar_binv_1 A Y VDD VSS
XQ1 VDD A Y VSS npn13g2_absent nx=1
RY Y VSS 1k
.ends vultar_binv_1
