* vultar_binv_1 stand-in for the held bench, every measured waveform set by a source
.model stub_hbt npn (IS = 1e-16 BF = 1e6)

* NPN WITH ITS EMITTER CURRENT FORCED FROM OUTSIDE
.subckt stub_npn C B E S
VC collector S 1.5
VB base S 0.9
Qnpn13g2 collector base E stub_hbt
.ends stub_npn

* Y is held by the bench. Q1 is held from 1 ns to 51 ns and Q2 from 52 ns to
* 102 ns. Each current peaks at stub_q1 or stub_q2 midway through its own
* window and ends 2% lower, and reaches twice its peak in the other window.
.subckt vultar_binv_1 A Y VDD VSS

* BASES AND EMITTERS, SET APART IN THE LAST 5 NS OF EACH WINDOW
VB1 B1 VSS PWL(0 0.2 46n 0.2 46.1n 1.3 51.1n 1.3 51.2n 0.2)
VE1 E1 VSS PWL(0 0.05 46n 0.05 46.1n 0.35 51.1n 0.35 51.2n 0.05)
VB2 B2 VSS PWL(0 0.1 97n 0.1 97.1n 1.25)
VE2 E2 VSS PWL(0 0.02 97n 0.02 97.1n 0.31)

* COLLECTOR CURRENTS
XQ1 VDD B1 FE1 VSS stub_npn
XQ2 Y B2 FE2 VSS stub_npn
IE1 FE1 VSS PWL(0 0 1.1n 0 26n {stub_q1} 51n {0.98 * stub_q1} 51.1n 0 70n 0 80n {2 * stub_q1} 90n 0)
IE2 FE2 VSS PWL(0 0 20n 0 25n {2 * stub_q2} 30n 0 52.1n 0 77n {stub_q2} 102n {0.98 * stub_q2})

.ends vultar_binv_1
