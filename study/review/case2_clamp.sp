* vultar_binv_1 collector currents with Y held at a rail, extracted netlist
.include ../extracted/vultar_binv_1.spice

XDUT A Y VDD VSS vultar_binv_1
VVDD VDD 0 {vdd}
VVSS VSS 0 0
VA A 0 {vdd}
VY Y 0 {vdd}

.control
* Y HELD HIGH, A HIGH
op
let milliamps = 1e3 * @q.xdut.xq2.qnpn13g2[ic]
let microamps = 1e6 * @q.xdut.xq2.qnpn13g2[ib]
echo "figure q2_ic_y_high = $&milliamps mA"
echo "figure q2_ib_y_high = $&microamps uA"

* Y HELD LOW, A LOW
alter va dc = 0
alter vy dc = 0
op
let milliamps = 1e3 * @q.xdut.xq1.qnpn13g2[ic]
let microamps = 1e6 * @q.xdut.xq1.qnpn13g2[ib]
echo "figure q1_ic_y_low = $&milliamps mA"
echo "figure q1_ib_y_low = $&microamps uA"
.endc

.end
