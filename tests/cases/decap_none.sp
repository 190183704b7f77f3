* An inverter without decap
.subckt decap_none A Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XN1 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends decap_none
