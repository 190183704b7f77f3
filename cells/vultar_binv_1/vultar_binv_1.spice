* vultar_binv_1 schematic, full-swing BiCMOS inverter
.subckt vultar_binv_1 A Y VDD VSS

* INPUT INVERTER AND INTERNAL DRIVE
* A reaches only MPI and MNI. The output stage is driven from AB, so a fast
* edge on A does not couple straight into Y and lift Vce past BVceo.
XMPI AN A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMNI AN A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMPB AB AN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMNB AB AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* PULL-UP Q1, BASE FED FROM VDD AND DISCHARGED INTO Y
XMP1 B1 AB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 B1 AB Y VSS sg13_lv_nmos w=0.47u l=0.13u ng=1 m=1
XQ1 VDD B1 E1 VSS npn13G2 Nx=1
XR1 E1 Y VDD rppd w=1.8u l=0.5u

* PULL-DOWN Q2, BASE FED WHILE A IS HIGH AND Y HAS NOT FALLEN
XMP2B X YN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP2A B2 AN X VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN2 B2 AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN2F B2 YN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XQ2 Y B2 E2 VSS npn13G2 Nx=1
XR2 E2 VSS VDD rppd w=1.8u l=0.5u

* DELAYED, INVERTED Y
XMPF YN Y VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XMNF YN Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* FULL-SWING SHUNTS, SIX FINGERS EACH
XMP3 Y AB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMN3 Y AB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1

* DECAP
XMD VDD VSS VDD VDD sg13_lv_pmos w=1.12u l=0.5u ng=1 m=1

.ends vultar_binv_1
