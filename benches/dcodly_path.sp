* vultar_dcodly_1 in a path of vultar stages, the delay of each stage on three input edges
.param tedge = 50p
.param ramp = {tedge / 0.6}
.param first = 0.5n
.param gap = 3n
.csparam first = {first}
.csparam gap = {gap}
.csparam half = {vdd / 2}

VVDD VDD 0 {vdd}
VVSS VSS 0 0

* FIRST RISE FROM THE OPERATING POINT, THEN A FALL AND THE NEXT RISE
VIN IN 0 PWL(0 0 {first} 0 {first + ramp} {vdd} {first + gap} {vdd} {first + gap + ramp} 0
+ {first + 2 * gap} 0 {first + 2 * gap + ramp} {vdd})

* PATH
XDRIVER N1 IN VDD VSS sg13g2_buf_2
XTDC1 N1 N2 VDD VSS vultar_tdcdly_1
XTDC2 N2 N3 VDD VSS vultar_tdcdly_1
XDCO1 N3 VDD VDD VDD N4 VDD VSS vultar_dcodly_1
XDCO2 N4 VDD VDD VDD N5 VDD VSS vultar_dcodly_1
XBINV N5 N6 VDD VSS vultar_binv_1
XLAST OUT N6 VDD VSS sg13g2_inv_1
CLOAD OUT 0 100f

.tran 1p {first + 3 * gap} 0 1p

* STAGE INPUT 50% TO STAGE OUTPUT 50%, IN EACH WINDOW OF THE INPUT
* N1 to N3, N5 and OUT follow IN, and N4 and N6 are inverted. Every node
* must switch once in each window, so the path delay printed for each edge
* must stay under the gap.
.control
set num_threads=1
run
let start = first
let index = 0
foreach edge first fall next
  if index = 1
    set up = fall
    set down = rise
  else
    set up = rise
    set down = fall
  end
  meas tran tdc1_$edge TRIG v(n1) VAL = $&half $up = 1 TD = $&start TARG v(n2) VAL = $&half $up = 1 TD = $&start
  meas tran tdc2_$edge TRIG v(n2) VAL = $&half $up = 1 TD = $&start TARG v(n3) VAL = $&half $up = 1 TD = $&start
  meas tran dco1_$edge TRIG v(n3) VAL = $&half $up = 1 TD = $&start TARG v(n4) VAL = $&half $down = 1 TD = $&start
  meas tran dco2_$edge TRIG v(n4) VAL = $&half $down = 1 TD = $&start TARG v(n5) VAL = $&half $up = 1 TD = $&start
  meas tran binv_$edge TRIG v(n5) VAL = $&half $up = 1 TD = $&start TARG v(n6) VAL = $&half $down = 1 TD = $&start
  meas tran path_$edge TRIG v(in) VAL = $&half $up = 1 TD = $&start TARG v(out) VAL = $&half $up = 1 TD = $&start
  foreach stage tdc1 tdc2 dco1 dco2 binv path
    let value = 1e12 * {$stage}_$edge
    echo "{$stage}_{$edge}_ps = $&value"
  end
  let start = start + gap
  let index = index + 1
end
.endc

.end
