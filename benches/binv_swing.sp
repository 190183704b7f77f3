* vultar_binv_1 swing headroom, Vce and reverse VEB of Q1 and Q2
.param tedge = 100p
.param load = 1p

XDUT A Y VDD VSS vultar_binv_1
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VA A 0 PULSE(0 {vdd} 1n {tedge} {tedge} 2n 4n)
CL Y 0 {load}

.save v(a) v(y) v(vdd) v(xdut.b1) v(xdut.e1) v(xdut.b2) v(xdut.e2) @q.xdut.xq1.qnpn13g2[ic] @q.xdut.xq2.qnpn13g2[ic]
.tran 2p 5n

.control
run
let ic1 = @q.xdut.xq1.qnpn13g2[ic]
let ic2 = @q.xdut.xq2.qnpn13g2[ic]
let vce1 = v(vdd) - v(xdut.e1)
let vce2 = v(y) - v(xdut.e2)
let veb1 = v(xdut.e1) - v(xdut.b1)
let veb2 = v(xdut.e2) - v(xdut.b2)

* Q2 CARRIES THE FALL OF Y, Q1 THE RISE
meas tran q2_end WHEN ic2=10u FALL=LAST FROM=1n TO=3n
meas tran q1_end WHEN ic1=10u FALL=LAST FROM=3n TO=5n
meas tran q2_bottom_v FIND v(y) AT=q2_end
meas tran q1_top_v FIND v(y) AT=q1_end
meas tran q1_ic_peak MAX ic1 FROM=3n TO=5n
meas tran q2_ic_peak MAX ic2 FROM=1n TO=3n
let q1_ic_ma = 1e3 * q1_ic_peak
let q2_ic_ma = 1e3 * q2_ic_peak
echo "q1_ic_ma = $&q1_ic_ma"
echo "q2_ic_ma = $&q2_ic_ma"

* LARGEST VCE AND REVERSE VEB OVER BOTH EDGES
meas tran q1_vce_max_v MAX vce1
meas tran q2_vce_max_v MAX vce2
meas tran q1_veb_rev_v MAX veb1
meas tran q2_veb_rev_v MAX veb2
.endc

.end
