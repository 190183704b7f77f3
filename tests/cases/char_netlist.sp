* Two cells with npn13g2 instances, the cell under test second
.subckt vultar_other_1 A Y VDD VSS
XQ9 VDD A Y VSS npn13g2 nx=4
.ends vultar_other_1

.SUBCKT vultar_binv_1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XQ1 VDD b1 Y VSS npn13g2 nx=2
XQ2 Y b2 VSS VSS NPN13G2 Nx=1
R1 b1 Y 10k
R2 b2 VSS 10k
.ENDS vultar_binv_1
