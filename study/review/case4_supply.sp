* vultar_binv_1 supply current, droop and bounce through 10 ohm leads, extracted netlist
.include ../extracted/vultar_binv_1.spice

.param load = 85f
.param tedge = 10p
* A stays high until Y has settled, and the MOS tail is slow at large loads
.param hold = '2n + 8000 * load'

XDUT A Y VDD VSS vultar_binv_1
VVDD SUPPLY 0 {vdd}
RVDD SUPPLY VDD 10
RVSS VSS GROUND 10
VGROUND GROUND 0 0
* A rises, then falls, so Y rises with X and B2 where a fall leaves them
VA A 0 PWL(0 0 100p 0 {100p + tedge} {vdd} {100p + hold} {vdd} {100p + hold + tedge} 0)
CL Y 0 {load}

.save v(a) v(supply) v(vdd) v(vss) i(vvdd) i(vground)
.tran 1p {100p + 2 * hold}

.control
foreach load 85f 2p
  foreach tedge 10p 110p
    alterparam load = $load
    alterparam tedge = $tedge
    reset
    run
    let half = v(supply)[0] / 2
    meas tran second_edge WHEN v(a)=$&half FALL=1

    * Y FALLS, VSS LEAD
    let ground_current = i(vground)
    let bounce = v(vss)
    meas tran current MAX ground_current TO=$&second_edge
    meas tran voltage MAX bounce TO=$&second_edge
    let milliamps = 1e3 * current
    let millivolts = 1e3 * voltage
    echo "figure ivss_peak_{$load}_$tedge = $&milliamps mA"
    echo "figure bounce_{$load}_$tedge = $&millivolts mV"

    * Y RISES, VDD LEAD
    let supply_current = -i(vvdd)
    let droop = v(supply) - v(vdd)
    meas tran current MAX supply_current FROM=$&second_edge
    meas tran voltage MAX droop FROM=$&second_edge
    let milliamps = 1e3 * current
    let millivolts = 1e3 * voltage
    echo "figure ivdd_peak_{$load}_$tedge = $&milliamps mA"
    echo "figure droop_{$load}_$tedge = $&millivolts mV"

    destroy all
  end
end
.endc

.end
