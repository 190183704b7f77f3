* vultar_tdcdly_1 quiescent supply current in each input state
.param settle = 20n

XDUT A Y VDD VSS vultar_tdcdly_1
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VA A 0 PWL(0 0 {settle} 0 {settle + 50p} {vdd})
CY Y 0 5f

.tran 10p {2 * settle}

* EACH STATE READ 1 NS BEFORE IT ENDS, AS CURRENT DRAWN FROM VDD
.meas tran i_low FIND I(VVDD) AT = {settle - 1n}
.meas tran i_high FIND I(VVDD) AT = {2 * settle - 1n}
.meas tran iq_low_ua PARAM = '-1e6 * i_low'
.meas tran iq_high_ua PARAM = '-1e6 * i_high'
.meas tran iq_worst_ua PARAM = 'max(iq_low_ua, iq_high_ua)'

.end
