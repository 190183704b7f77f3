* vultar_binv_1 schematic, full-swing BiCMOS inverter
.subckt vultar_binv_1 A Y VDD VSS

* INPUT INVERTER
XMPI AN A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMNI AN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* PULL-UP Q1, BASE FED FROM VDD AND DISCHARGED INTO Y
XMP1 B1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 B1 A Y VSS sg13_lv_nmos w=0.47u l=0.13u ng=1 m=1
XQ1 VDD B1 Y VSS npn13G2 Nx=1

* PULL-DOWN Q2, BASE FED WHILE A IS HIGH AND Y HAS NOT FALLEN
XMP2B X YN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP2A B2 AN X VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN2 B2 AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XQ2 Y B2 VSS VSS npn13G2 Nx=1

* DELAYED, INVERTED Y
XMPF YN Y VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XMNF YN Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* FULL-SWING SHUNTS
XMP3 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN3 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* DECAP
XMD VDD VSS VDD VDD sg13_lv_pmos w=1.12u l=0.5u ng=1 m=1

.ends vultar_binv_1
