* vultar_tdcdly_1 stand-in for the TDC benches: a threshold at half VDD drives Y
* through stub_rise_r or stub_fall_r, so each delay is ln(2) R C of the load on
* Y, and the supply current is set by A
.subckt vultar_tdcdly_1 A Y VDD VSS
CA A VSS {stub_cin}
BT T VSS V = v(A, VSS) > v(VDD, VSS) / 2 ? v(VDD, VSS) : 0
BY VSS Y I = (v(T, VSS) - v(Y, VSS)) / (v(T, VSS) > v(Y, VSS) ? {stub_rise_r} : {stub_fall_r})
CY Y VSS {stub_cy}
BQ VDD VSS I = v(A, VSS) > v(VDD, VSS) / 2 ? {stub_iq_high} : {stub_iq_low}
.ends vultar_tdcdly_1
