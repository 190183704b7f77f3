* vultar_tdcdly_1 stand-in for the line driver: a threshold at half VDD
* charges Y from VDD through line_rise_r or discharges it through line_fall_r,
* so each delay is ln(2) R C of the load on Y. The threshold is a tanh 30 mV
* wide, so that the time step follows it. A sharper one switches only at the
* deck's next 2 ps step, which moves a delay by up to 4%.
.param line_rise_r=10k line_fall_r=5k
.subckt vultar_tdcdly_1 A Y VDD VSS
CA A VSS {line_cin}
BT T VSS V = 0.5 + 0.5 * tanh((v(A, VSS) - v(VDD, VSS) / 2) / 30m)
BUP VDD Y I = v(T, VSS) * v(VDD, Y) / {line_rise_r}
BDN Y VSS I = (1 - v(T, VSS)) * v(Y, VSS) / {line_fall_r}
CY Y VSS {line_cy}
.ends vultar_tdcdly_1
