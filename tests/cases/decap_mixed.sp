* Two decaps among devices that are not decaps
.subckt decap_mixed A Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN1 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XOFF VDD VDD VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XLOAD VSS Y VSS VSS sg13_lv_nmos w=0.6u l=0.6u ng=1 m=1
XDN VSS VDD VSS VSS sg13_lv_nmos
+ w=0.39u l=0.4u ng=1 m=2
xdp vdd vss vdd vdd sg13_lv_pmos ad=0.38p pd=2.92u as=4.6p ps=27.34u w=1.12u l=0.36u pre_layout=0
.ends decap_mixed
