* vultar_binv_1 cut short before its .ends
.subckt vultar_binv_1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XQ1 VDD b1 Y VSS npn13g2 nx=2
