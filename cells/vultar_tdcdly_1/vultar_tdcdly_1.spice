* vultar_tdcdly_1 schematic, TDC delay element with matched rise and fall
.subckt vultar_tdcdly_1 A Y VDD VSS

* FIRST INVERTER
XMP1 AN A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMN1 AN A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* SECOND INVERTER, TWO UNITS OF THE FIRST
XMP2 Y AN VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=2
XMN2 Y AN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=2

* DECAP, GATE ON VDD
XMD VSS VDD VSS VSS sg13_lv_nmos w=0.39u l=0.4u ng=1 m=1
.ends vultar_tdcdly_1
