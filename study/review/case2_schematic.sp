* vultar_binv_1 peak collector currents against load, schematic
.include ../../cells/vultar_binv_1/vultar_binv_1.spice

.param load = 10f
.param tedge = 10p
* A stays high until Y has settled, and the MOS tail is slow at large loads
.param hold = '2n + 8000 * load'

XDUT A Y VDD VSS vultar_binv_1
VVDD VDD 0 {vdd}
VVSS VSS 0 0
* A rises, then falls, so Y rises with X and B2 where a fall leaves them
VA A 0 PWL(0 0 100p 0 {100p + tedge} {vdd} {100p + hold} {vdd} {100p + hold + tedge} 0)
CL Y 0 {load}

.save v(a) v(y) v(vdd) @q.xdut.xq1.qnpn13g2[ic] @q.xdut.xq2.qnpn13g2[ic]
.tran 1p {100p + 2 * hold}

.control
foreach load 80f 85f 90f 95f 100f
  alterparam load = $load
  reset
  run
  let half = v(vdd)[0] / 2
  meas tran second_edge WHEN v(a)=$&half FALL=1

  * Y FALLS THROUGH Q2
  meas tran peak MAX @q.xdut.xq2.qnpn13g2[ic] TO=$&second_edge
  let milliamps = 1e3 * peak
  echo "figure q2_ic_peak_$load = $&milliamps mA"

  * Y RISES THROUGH Q1
  meas tran peak MAX @q.xdut.xq1.qnpn13g2[ic] FROM=$&second_edge
  let milliamps = 1e3 * peak
  echo "figure q1_ic_peak_$load = $&milliamps mA"

  destroy all
end
.endc

.end
