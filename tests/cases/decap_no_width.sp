* A decap without its width
.subckt decap_no_width VDD VSS
XDN VSS VDD VSS VSS sg13_lv_nmos l=0.4u ng=1 m=1
.ends decap_no_width
