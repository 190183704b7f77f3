* vultar_pfd_1 stand-in for the PFD benches: behavioural latches, a reset
* ln(2) stub_reset_r stub_reset_c after both outputs are set, and each output
* driven through a resistor per edge to stub_up_top or stub_dn_top of VDD
.subckt vultar_pfd_1 REF FB UP DN VDD VSS

* LATCHES
* Each node on 1 fF regenerates to 0 or 1 V, and clear wins over set. The
* master is armed while its input is low, the output latch is set by a high
* input while armed, and the reset clears both.
BAU VSS AU I = 10m * (v(RST) > 0.5 ? -v(AU) : v(REF, VSS) < v(VDD, VSS) / 2 ? 1 - v(AU) : (v(AU) > 0.5) - v(AU))
BAD VSS AD I = 10m * (v(RST) > 0.5 ? -v(AD) : v(FB, VSS) < v(VDD, VSS) / 2 ? 1 - v(AD) : (v(AD) > 0.5) - v(AD))
BQU VSS QU I = 10m * (v(RST) > 0.5 ? -v(QU) : v(REF, VSS) > v(VDD, VSS) / 2 && v(AU) > 0.5 ? 1 - v(QU) : (v(QU) > 0.5) - v(QU))
BQD VSS QD I = 10m * (v(RST) > 0.5 ? -v(QD) : v(FB, VSS) > v(VDD, VSS) / 2 && v(AD) > 0.5 ? 1 - v(QD) : (v(QD) > 0.5) - v(QD))
CAU AU VSS 1f
CAD AD VSS 1f
CQU QU VSS 1f
CQD QD VSS 1f

* RESET
* It holds until the delay node falls to 0.2 V, so that both latches clear.
BBOTH BOTH VSS V = v(QU) > 0.5 && v(QD) > 0.5
RDELAY BOTH DELAY {stub_reset_r}
CDELAY DELAY VSS {stub_reset_c}
BRST VSS RST I = 10m * (v(DELAY) > 0.5 ? 1 - v(RST) : v(DELAY) < 0.2 ? -v(RST) : (v(RST) > 0.5) - v(RST))
CRST RST VSS 1f

* OUTPUTS
BTU TU VSS V = v(QU) > 0.5 ? {stub_up_top} * v(VDD, VSS) : 0
BTD TD VSS V = v(QD) > 0.5 ? {stub_dn_top} * v(VDD, VSS) : 0
BUP VSS UP I = (v(TU) - v(UP, VSS)) / (v(TU) > v(UP, VSS) ? {stub_up_rise_r} : {stub_up_fall_r})
BDN VSS DN I = (v(TD) - v(DN, VSS)) / (v(TD) > v(DN, VSS) ? {stub_dn_rise_r} : {stub_dn_fall_r})

* SUPPLY CURRENT, ONE UNIT FOR EACH WEIGHT OF REF 1, FB 2, UP 4 AND DN 8, AND MORE AT ONE STATE
BS STATE VSS V = (v(REF, VSS) > v(VDD, VSS) / 2) + 2 * (v(FB, VSS) > v(VDD, VSS) / 2) + 4 * (v(QU) > 0.5) + 8 * (v(QD) > 0.5)
BQ VDD VSS I = {stub_iq_unit} * (1 + v(STATE)) + {stub_iq_hot} * (abs(v(STATE) - {stub_hot_state}) < 0.5)
.ends vultar_pfd_1
