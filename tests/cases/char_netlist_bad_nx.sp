* vultar_binv_1 with an npn13g2 whose nx is not a number
.subckt vultar_binv_1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XQ1 VDD b1 Y VSS npn13g2 nx=two
XQ2 Y b2 VSS VSS npn13g2 nx=1
.ends vultar_binv_1
