* Ports of vultar_pfd_1 for the deck tests; nothing here is simulated
.subckt vultar_pfd_1 REF FB UP DN VDD VSS
RUP UP VSS 1meg
RDN DN VSS 1meg
.ends vultar_pfd_1
