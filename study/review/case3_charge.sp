* vultar_binv_1 charge drawn from VDD per edge, unloaded, and the capacitance of its decap
.include ../extracted/vultar_binv_1.spice

.param tedge = 10p
.param hold = 3n

XDUT A Y VDD VSS vultar_binv_1
VVDD VDD 0 {vdd}
VVSS VSS 0 0
* A rises, then falls, so Y rises with X and B2 where a fall leaves them
VA A 0 PWL(0 0 100p 0 {100p + tedge} {vdd} {100p + hold} {vdd} {100p + hold + tedge} 0)

* DECAP ALONE, RAMPED FROM 0 V TO VDD
* pre_layout=0 as in the extracted netlist, which drops the kit's fringe term and shortens
* the overlap. The schematic device reads about 12% higher.
XDECAP CAP 0 CAP CAP sg13_lv_pmos w=1.12u l=0.5u ng=1 m=1 pre_layout=0
VCAP CAP 0 PWL(0 0 100p 0 2.1n {vdd})

.save v(a) v(vdd) v(cap) i(vvdd) i(vcap)
.tran 1p {100p + 2 * hold}

.control
foreach tedge 10p 110p
  alterparam tedge = $tedge
  reset
  run
  let bottom = 0.001 * v(vdd)[0]
  let top = 0.999 * v(vdd)[0]
  meas tran first_edge WHEN v(a)=$&bottom RISE=1
  meas tran second_edge WHEN v(a)=$&top FALL=1

  * Y FALLS
  meas tran charge INTEG i(vvdd) FROM=$&first_edge TO=$&second_edge
  let femtocoulombs = -1e15 * charge
  echo "figure q_fall_$tedge = $&femtocoulombs fC"

  * Y RISES
  meas tran charge INTEG i(vvdd) FROM=$&second_edge
  let femtocoulombs = -1e15 * charge
  echo "figure q_rise_$tedge = $&femtocoulombs fC"
  set q_rise_$tedge = "$&femtocoulombs"
end

* DECAP AT VDD AND AVERAGED FROM 0 V
let supply = v(vdd)[0]
let t_low = 100p + 2n * (1 - 20m / supply)
meas tran charge INTEG i(vcap) FROM=100p TO=2.1n
meas tran charge_top INTEG i(vcap) FROM=$&t_low TO=2.1n
let average = -1e15 * charge / supply
let at_vdd = -1e15 * charge_top / 20m
let density = at_vdd / (1.12 * 0.5)
echo "figure decap_at_vdd = $&at_vdd fF"
echo "figure decap_average = $&average fF"
echo "figure decap_density = $&density fF/um2"

* DECAP THAT C = Q / 15 MV ASKS FOR
let needed = $q_rise_10p / 15m / 1000
let area = 1000 * needed / density
echo "figure decap_needed = $&needed pF"
echo "figure decap_area_needed = $&area um2"
.endc

.end
