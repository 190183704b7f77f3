* vultar_binv_1 overshoot at the fastest input, Vce and reverse VEB of Q1 and Q2
.param tedge = {10p / 0.6}
.param load = 1f

XDUT A Y VDD VSS vultar_binv_1
VVDD VDD 0 {vdd}
VVSS VSS 0 0

* FASTEST LIBERTY INPUT, 10 PS FROM 20% TO 80%
* Y is within 2 mV of its rail 5 ns after an edge even at 4 pF, so each level is held 10 ns.
VA A 0 PULSE(0 {vdd} 1n {tedge} {tedge} 10n 20n)
CL Y 0 {load}

.save v(a) v(y) v(vdd) v(xdut.b1) v(xdut.e1) v(xdut.b2) v(xdut.e2)
.tran 2p 21n

.control
run
let vce1 = v(vdd) - v(xdut.e1)
let vce2 = v(y) - v(xdut.e2)
let veb1 = v(xdut.e1) - v(xdut.b1)
let veb2 = v(xdut.e2) - v(xdut.b2)

* LARGEST VCE AND REVERSE VEB OVER BOTH EDGES
meas tran q1_vce_max_v MAX vce1
meas tran q2_vce_max_v MAX vce2
meas tran q1_veb_rev_v MAX veb1
meas tran q2_veb_rev_v MAX veb2
.endc

.end
