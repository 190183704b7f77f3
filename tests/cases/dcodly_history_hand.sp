* vultar_dcodly_1 at code 111, A rising in 10 ps from rest into 1 fF
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VD0 D0 0 {vdd}
VD1 D1 0 {vdd}
VD2 D2 0 {vdd}
VA A 0 PWL(0 0 0.3n 0 {0.3n + 10p / 0.6} {vdd})
XDUT A D0 D1 D2 Y VDD VSS vultar_dcodly_1
CY Y 0 1f

.tran 0.5p 2n 0 0.5p

.meas tran hand_fall TRIG v(a) VAL = {vdd / 2} RISE = 1 TARG v(y) VAL = {vdd / 2} FALL = 1
.meas tran hand_slew TRIG v(y) VAL = {0.8 * vdd} FALL = 1 TARG v(y) VAL = {0.2 * vdd} FALL = 1
.meas tran hand_fall_ps PARAM = '1e12 * hand_fall'
.meas tran hand_slew_ps PARAM = '1e12 * hand_slew'

.end
