* vultar_dcodly_1 schematic, DCO delay stage with a binary-weighted switched load and a buffered output
.subckt vultar_dcodly_1 A D0 D1 D2 Y VDD VSS

* INPUT INVERTER, A TO X
XMPA X A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMNA X A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* SWITCHED LOAD, CAPACITORS ON X, CHANNELS ON C0 TO C2
* The pull-ups hold the channels at VDD while a bit is off.
XMS0 C0 D0 VSS VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=2
XMU0 C0 D0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMC0 C0 X C0 VSS sg13_lv_nmos w=0.58u l=0.59u ng=1 m=1
XMS1 C1 D1 VSS VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=2
XMU1 C1 D1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMC1 C1 X C1 VSS sg13_lv_nmos w=0.58u l=0.59u ng=1 m=2
XMS2 C2 D2 VSS VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=2
XMU2 C2 D2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XMC2 C2 X C2 VSS sg13_lv_nmos w=0.58u l=0.59u ng=1 m=4

* OUTPUT BUFFER, X TO Y
XMP1 X2 X VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMN1 X2 X VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP2 Y X2 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMN2 Y X2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* DECAP, GATE ON VSS
XMD VDD VSS VDD VDD sg13_lv_pmos w=1.12u l=1.115u ng=1 m=6
.ends vultar_dcodly_1
