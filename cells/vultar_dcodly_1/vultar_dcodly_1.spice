* vultar_dcodly_1 schematic, DCO delay stage with a binary-weighted switched load
.subckt vultar_dcodly_1 A D0 D1 D2 Y VDD VSS

* INVERTER
XMP Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* SWITCHES, ONE UNIT PER WEIGHT
XMS0 Y D0 C0 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMS1 Y D1 C1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=2
XMS2 Y D2 C2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=4

* MOS CAPACITORS, GATE ON THE SWITCHED NODE
XMC0 VSS C0 VSS VSS sg13_lv_nmos w=0.6u l=0.6u ng=1 m=1
XMC1 VSS C1 VSS VSS sg13_lv_nmos w=0.6u l=0.6u ng=1 m=2
XMC2 VSS C2 VSS VSS sg13_lv_nmos w=0.6u l=0.6u ng=1 m=4

* DECAP, GATE ON VSS
XMD VDD VSS VDD VDD sg13_lv_pmos w=1.12u l=0.36u ng=1 m=1
.ends vultar_dcodly_1
