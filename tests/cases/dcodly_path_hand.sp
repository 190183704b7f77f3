* sg13g2_buf_2 into vultar_tdcdly_1 loaded by a second one, IN rising in 50 ps from rest
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VIN IN 0 PWL(0 0 0.2n 0 {0.2n + 50p / 0.6} {vdd})
XDRIVER N1 IN VDD VSS sg13g2_buf_2
XFIRST N1 N2 VDD VSS vultar_tdcdly_1
XNEXT N2 N3 VDD VSS vultar_tdcdly_1

.tran 0.5p 1.2n 0 0.5p

.meas tran hand_tdc TRIG v(n1) VAL = {vdd / 2} RISE = 1 TARG v(n2) VAL = {vdd / 2} RISE = 1
.meas tran hand_tdc_ps PARAM = '1e12 * hand_tdc'

.end
