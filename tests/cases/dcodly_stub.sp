* vultar_dcodly_1 stand-in for the DCO benches: an inverting threshold at half
* VDD drives Y through stub_r and stub_step_r for each unit of the code, so each
* delay is ln(2) R C of the load on Y; at the code stub_bump_code each edge has
* its own extra resistance
.subckt vultar_dcodly_1 A D0 D1 D2 Y VDD VSS
CA A VSS {stub_cin}

* CODE AND INPUT STATE AS VOLTAGES
BC CODE VSS V = (v(D0, VSS) > v(VDD, VSS) / 2) + 2 * (v(D1, VSS) > v(VDD, VSS) / 2) + 4 * (v(D2, VSS) > v(VDD, VSS) / 2)
BS STATE VSS V = v(CODE, VSS) + 8 * (v(A, VSS) > v(VDD, VSS) / 2)
BB BUMP VSS V = abs(v(CODE, VSS) - {stub_bump_code}) < 0.5

* OUTPUT
BT T VSS V = v(A, VSS) > v(VDD, VSS) / 2 ? 0 : v(VDD, VSS)
BY VSS Y I = (v(T, VSS) - v(Y, VSS)) / ({stub_r} + {stub_step_r} * v(CODE, VSS)
+ + v(BUMP, VSS) * (v(T, VSS) > v(Y, VSS) ? {stub_bump_rise_r} : {stub_bump_fall_r}))
CY Y VSS {stub_cy}

* SUPPLY CURRENT, ONE UNIT MORE FOR EACH STATE AND MORE AT ONE STATE
BQ VDD VSS I = {stub_iq_unit} * (1 + v(STATE, VSS)) + {stub_iq_hot} * (abs(v(STATE, VSS) - {stub_hot_state}) < 0.5)
.ends vultar_dcodly_1
