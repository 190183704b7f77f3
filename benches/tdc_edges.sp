* vultar_tdcdly_1 rise and fall delay in a TDC line, each element loaded by the next and by the sg13g2_dfrbp_1 that samples it
.param tedge = 50p

VVDD VDD 0 {vdd}
VVSS VSS 0 0
VIN IN 0 PULSE(0 {vdd} 1n {tedge} {tedge} 2n 4n)
VCLK CLK 0 0
VRESET RESET_B 0 {vdd}

* LINE
* Two elements shape the edge that reaches A, and two after Y load it as the
* line does, each loaded in turn by the next.
XS1 IN S1 VDD VSS vultar_tdcdly_1
XS2 S1 A VDD VSS vultar_tdcdly_1
XDUT A Y VDD VSS vultar_tdcdly_1
XN1 Y N1 VDD VSS vultar_tdcdly_1
XN2 N1 N2 VDD VSS vultar_tdcdly_1

* SAMPLERS, CLK LOW
XQS1 QS1 QNS1 CLK S1 RESET_B VDD VSS sg13g2_dfrbp_1
XQA QA QNA CLK A RESET_B VDD VSS sg13g2_dfrbp_1
XQY QY QNY CLK Y RESET_B VDD VSS sg13g2_dfrbp_1
XQN1 QN1 QNN1 CLK N1 RESET_B VDD VSS sg13g2_dfrbp_1
XQN2 QN2 QNN2 CLK N2 RESET_B VDD VSS sg13g2_dfrbp_1

.tran 1p 5n 0 2p

* A 50% TO Y 50%, Y FOLLOWS A
.meas tran rise TRIG v(a) VAL = {vdd / 2} RISE = 1 TARG v(y) VAL = {vdd / 2} RISE = 1
.meas tran fall TRIG v(a) VAL = {vdd / 2} FALL = 1 TARG v(y) VAL = {vdd / 2} FALL = 1
.meas tran rise_ps PARAM = '1e12 * rise'
.meas tran fall_ps PARAM = '1e12 * fall'
.meas tran mismatch_pct PARAM = '200 * abs(rise - fall) / (rise + fall)'

.end
