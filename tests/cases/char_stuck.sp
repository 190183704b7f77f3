* vultar_binv_1 stand-in whose output never leaves VSS
.subckt vultar_binv_1 A Y VDD VSS
RY Y VSS 1k
RA A VSS 1meg
RS VDD VSS 1meg
.ends vultar_binv_1
