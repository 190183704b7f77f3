* vultar_pfd_1 dead zone and gain at max_capacitance on UP and DN
.param load = 300f
.param tedge = 20p
.param error = 5p
.param window = 5n

VVDD VDD 0 {vdd}
VVSS VSS 0 0

XDUT REF FB UP DN VDD VSS vultar_pfd_1
CUP UP 0 {load}
CDN DN 0 {load}

* EDGE PAIRS, ONE PER WINDOW
* The first pair rises together, which sets the state from any operating
* point. Then come zero error, REF leading FB and REF lagging FB.
VREF REF 0 PWL(0 0
+ {1 * window} 0 {1 * window + tedge} {vdd} {1.5 * window} {vdd} {1.5 * window + tedge} 0
+ {2 * window} 0 {2 * window + tedge} {vdd} {2.5 * window} {vdd} {2.5 * window + tedge} 0
+ {3 * window} 0 {3 * window + tedge} {vdd} {3.5 * window} {vdd} {3.5 * window + tedge} 0
+ {4 * window + error} 0 {4 * window + error + tedge} {vdd} {4.5 * window} {vdd} {4.5 * window + tedge} 0)
VFB FB 0 PWL(0 0
+ {1 * window} 0 {1 * window + tedge} {vdd} {1.5 * window} {vdd} {1.5 * window + tedge} 0
+ {2 * window} 0 {2 * window + tedge} {vdd} {2.5 * window} {vdd} {2.5 * window + tedge} 0
+ {3 * window + error} 0 {3 * window + error + tedge} {vdd} {3.5 * window} {vdd} {3.5 * window + tedge} 0
+ {4 * window} 0 {4 * window + tedge} {vdd} {4.5 * window} {vdd} {4.5 * window + tedge} 0)

* A largest step of 3 ps, because with 2 ps the typical and fast corners stopped
* at 17.5 ns on a time step too small.
.tran 1p {5 * window} 0 3p

* PULSE WIDTHS AT 50% IN EACH WINDOW
.meas tran up_zero TRIG v(up) VAL = {vdd / 2} RISE = 1 TD = {2 * window} TARG v(up) VAL = {vdd / 2} FALL = 1 TD = {2 * window}
.meas tran dn_zero TRIG v(dn) VAL = {vdd / 2} RISE = 1 TD = {2 * window} TARG v(dn) VAL = {vdd / 2} FALL = 1 TD = {2 * window}
.meas tran up_lead TRIG v(up) VAL = {vdd / 2} RISE = 1 TD = {3 * window} TARG v(up) VAL = {vdd / 2} FALL = 1 TD = {3 * window}
.meas tran dn_lead TRIG v(dn) VAL = {vdd / 2} RISE = 1 TD = {3 * window} TARG v(dn) VAL = {vdd / 2} FALL = 1 TD = {3 * window}
.meas tran up_lag TRIG v(up) VAL = {vdd / 2} RISE = 1 TD = {4 * window} TARG v(up) VAL = {vdd / 2} FALL = 1 TD = {4 * window}
.meas tran dn_lag TRIG v(dn) VAL = {vdd / 2} RISE = 1 TD = {4 * window} TARG v(dn) VAL = {vdd / 2} FALL = 1 TD = {4 * window}

* PEAKS AT ZERO ERROR
.meas tran up_peak MAX v(up) FROM = {2 * window} TO = {3 * window}
.meas tran dn_peak MAX v(dn) FROM = {2 * window} TO = {3 * window}

.meas tran up_level_pct PARAM = '100 * up_peak / vdd'
.meas tran dn_level_pct PARAM = '100 * dn_peak / vdd'
.meas tran dead_zone_ps PARAM = '1e12 * (up_zero - dn_zero)'
.meas tran reset_ps PARAM = '1e12 * up_zero'
.meas tran lead_gain PARAM = '(up_lead - dn_lead) / error'
.meas tran lag_gain PARAM = '(up_lag - dn_lag) / (-error)'

.end
