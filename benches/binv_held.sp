* vultar_binv_1 held output, collector current of Q1 and Q2 with Y at the opposite rail
XDUT A Y VDD VSS vultar_binv_1
VVDD VDD 0 {vdd}
VVSS VSS 0 0

* Q1 HELD FROM 1 NS TO 51 NS, Q2 FROM 52 NS TO 102 NS
* npn13G2 heats itself with a time constant of about 5 ns, but with its
* emitter resistor the current still rises 0.5% after 30 ns (fast corner).
* A window of 50 ns comes within 0.1% of the settled current.
VA A 0 PWL(0 0 51n 0 51.1n {vdd})
VY Y 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 52n 0 52.1n {vdd})

.save v(a) v(y) v(xdut.b1) v(xdut.e1) v(xdut.b2) v(xdut.e2) @q.xdut.xq1.qnpn13g2[ic] @q.xdut.xq2.qnpn13g2[ic]
.tran 10p 102n

.control
run
let ic1 = @q.xdut.xq1.qnpn13g2[ic]
let ic2 = @q.xdut.xq2.qnpn13g2[ic]
let vbe1 = v(xdut.b1) - v(xdut.e1)
let vbe2 = v(xdut.b2) - v(xdut.e2)

* PEAK COLLECTOR CURRENT IN EACH WINDOW
meas tran q1_held_peak MAX ic1 FROM=1n TO=51n
meas tran q2_held_peak MAX ic2 FROM=52n TO=102n
let q1_held_ma = 1e3 * q1_held_peak
let q2_held_ma = 1e3 * q2_held_peak
echo "q1_held_ma = $&q1_held_ma"
echo "q2_held_ma = $&q2_held_ma"

* BASE AND VBE AT THE END OF EACH WINDOW
meas tran q1_base_v FIND v(xdut.b1) AT=51n
meas tran q1_vbe_v FIND vbe1 AT=51n
meas tran q2_base_v FIND v(xdut.b2) AT=102n
meas tran q2_vbe_v FIND vbe2 AT=102n
.endc

.end
