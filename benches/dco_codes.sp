* vultar_dcodly_1 delay at each code of D2 D1 D0, in a ring of three stages at the same code
.param slot = 4n
.param tedge = 50p
.csparam slot = {slot}
.csparam half = {vdd / 2}

VVDD VDD 0 {vdd}
VVSS VSS 0 0

* ONE CODE PER SLOT, COUNTING UP FROM 000
VD0 D0 0 PULSE(0 {vdd} {slot} {tedge} {tedge} {slot - tedge} {2 * slot})
VD1 D1 0 PULSE(0 {vdd} {2 * slot} {tedge} {tedge} {2 * slot - tedge} {4 * slot})
VD2 D2 0 PULSE(0 {vdd} {4 * slot} {tedge} {tedge} {4 * slot - tedge} {8 * slot})

* ONE PULSE PER SLOT, 1 NS AFTER THE CODE CHANGES
VIN IN 0 PULSE(0 {vdd} 1n {tedge} {tedge} {slot / 2} {slot})

XDRV IN D0 D1 D2 A VDD VSS vultar_dcodly_1
XDUT A D0 D1 D2 Y VDD VSS vultar_dcodly_1
XLOAD Y D0 D1 D2 NEXT VDD VSS vultar_dcodly_1

.tran 1p {8 * slot} 0 2p

* A 50% TO Y 50%, EACH EDGE OF Y IN EACH SLOT
* The step of each code is taken from the one below, so a delay that falls
* with the code gives a negative least_step_ps.
.control
run
let code = 0
foreach bits 000 001 010 011 100 101 110 111
  let start = code * slot
  meas tran rise_d$bits TRIG v(a) VAL = $&half FALL = 1 TD = $&start TARG v(y) VAL = $&half RISE = 1 TD = $&start
  meas tran fall_d$bits TRIG v(a) VAL = $&half RISE = 1 TD = $&start TARG v(y) VAL = $&half FALL = 1 TD = $&start
  let rise_ps = 1e12 * rise_d$bits
  let fall_ps = 1e12 * fall_d$bits
  echo "rise_d{$bits}_ps = $&rise_ps"
  echo "fall_d{$bits}_ps = $&fall_ps"
  if code = 0
    let rise_first = rise_ps
    let fall_first = fall_ps
  else
    let step = rise_ps - rise_last
    if fall_ps - fall_last < step
      let step = fall_ps - fall_last
    end
    if code = 1
      let least_step = step
    end
    if step < least_step
      let least_step = step
    end
  end
  let rise_last = rise_ps
  let fall_last = fall_ps
  let code = code + 1
end
let range = rise_last - rise_first
if fall_last - fall_first < range
  let range = fall_last - fall_first
end
echo "least_step_ps = $&least_step"
echo "range_ps = $&range"
.endc

.end
