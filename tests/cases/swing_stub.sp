* vultar_binv_1 stand-in for the swing bench, every measured waveform set by a source
.model stub_hbt npn (IS = 1e-16 BF = 1e6)

* NPN WITH ITS EMITTER CURRENT FORCED FROM OUTSIDE
.subckt stub_npn C B E S
VC collector S 1.5
VB base S 0.9
Qnpn13g2 collector base E stub_hbt
.ends stub_npn

.subckt vultar_binv_1 A Y VDD VSS

* OUTPUT, BASES AND EMITTERS
VY Y VSS PWL(0 1.2 1.1n 1.2 1.2n -0.25 1.3n 0.3 1.8n 0.3 1.9n 0.05 3.2n 0.05
+ 3.3n 1.3 3.4n 0.9 4n 0.9 4.1n 1.05 5n 1.05)
VB1 B1 Y PWL(0 0 2.6n 0 2.7n -0.4 2.8n 0 2.9n 0 3.1n 0.97 3.2n 0.97 3.3n 0)
VE1 E1 Y PWL(0 0 1.1n 0 1.2n 0.1 1.3n 0 2.6n 0 2.7n 0.1 2.8n 0)
VB2 B2 VSS PWL(0 0 1n 0 1.1n 0.9 2.6n 0.9 2.7n 0 3.2n 0 3.3n -0.3 3.5n 0)
VE2 E2 VSS PWL(0 0 3.2n 0 3.3n 0.05 3.4n 0)

* COLLECTOR CURRENTS
* The forced currents flow from FE1 and FE2, apart from the emitter nodes
* that the bench reads.
XQ1 VDD B1 FE1 VSS stub_npn
XQ2 Y B2 FE2 VSS stub_npn
IE1 FE1 VSS PWL(0 0 1.7n 0 1.8n 0.5m 1.9n 0 3.2n 0 3.3n 2m 3.6n 20u 3.7n 0
+ 4.1n 0 4.2n 0.8m 4.5n 20u 4.6n 0)
IE2 FE2 VSS PWL(0 0 1.1n 0 1.2n 3m 1.5n 20u 1.6n 0 2n 0 2.1n 1m 2.4n 20u 2.5n 0
+ 3.8n 0 3.9n 0.2m 4n 0)

.ends vultar_binv_1
