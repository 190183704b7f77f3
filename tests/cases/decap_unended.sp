* A subcircuit cut short
.subckt decap_unended A Y VDD VSS
XDN VSS VDD VSS VSS sg13_lv_nmos w=0.39u l=0.4u ng=1 m=1
