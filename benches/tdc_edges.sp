* vultar_tdcdly_1 rise and fall delay, driven by a TDC element and loaded by four
.param tedge = 50p

VVDD VDD 0 {vdd}
VVSS VSS 0 0
VIN IN 0 PULSE(0 {vdd} 1n {tedge} {tedge} 2n 4n)

XDRV IN A VDD VSS vultar_tdcdly_1
XDUT A Y VDD VSS vultar_tdcdly_1
XLOAD1 Y L1 VDD VSS vultar_tdcdly_1
XLOAD2 Y L2 VDD VSS vultar_tdcdly_1
XLOAD3 Y L3 VDD VSS vultar_tdcdly_1
XLOAD4 Y L4 VDD VSS vultar_tdcdly_1

.tran 1p 5n 0 2p

* A 50% TO Y 50%, Y FOLLOWS A
.meas tran rise TRIG v(a) VAL = {vdd / 2} RISE = 1 TARG v(y) VAL = {vdd / 2} RISE = 1
.meas tran fall TRIG v(a) VAL = {vdd / 2} FALL = 1 TARG v(y) VAL = {vdd / 2} FALL = 1
.meas tran rise_ps PARAM = '1e12 * rise'
.meas tran fall_ps PARAM = '1e12 * fall'
.meas tran mismatch_pct PARAM = '200 * abs(rise - fall) / (rise + fall)'

.end
