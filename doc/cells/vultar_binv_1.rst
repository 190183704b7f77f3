vultar_binv_1
=============

Full-swing BiCMOS inverter, ``Y = !A``, with one npn13G2 (Nx = 1) in each
half of the totem pole. The cell is two sg13g2 rows tall and 38 sites wide.

Circuit
-------

Q1 is an emitter follower from VDD to Y. Its base is charged from VDD by MP1
while A is low, and MN1 discharges it into Y when A rises, so its
base-emitter junction is never reversed (BiCMOS for Speed, Sections 2.2 and
2.3). Q2 pulls Y down in common-emitter mode. Its base is fed from VDD
through the series pair MP2B and MP2A, which conducts only while A is high
(AN low) and Y has not yet fallen (YN low), and MN2 discharges it when A
falls. MP3 and MN3 finish the swing to both rails. The input inverter makes
AN and the feedback inverter makes YN. A PMOS with its gate at VSS serves as
decap.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Layer
   * - A
     - input
     - Metal1, lower left
   * - Y
     - output
     - Metal1, the upper wire across the cell
   * - VDD
     - supply
     - Metal1 middle rail, cut over both emitter strips
   * - VSS
     - ground
     - Metal1 outer rails, joined through the row above and below

.. list-table:: Devices (L = 0.13 um unless stated)
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - Connection
   * - MPI, MNI
     - sg13_lv_pmos, sg13_lv_nmos
     - 1.12, 0.74
     - input inverter, A to AN
   * - MP1
     - sg13_lv_pmos
     - 1.12
     - VDD to B1, gate A
   * - MN1
     - sg13_lv_nmos
     - 0.47
     - B1 to Y, gate A
   * - Q1
     - npn13G2, Nx = 1
     -
     - C = VDD, B = B1, E = Y
   * - MP2B, MP2A
     - sg13_lv_pmos
     - 1.12, 1.12
     - VDD to B2 in series, gates YN and AN
   * - MN2
     - sg13_lv_nmos
     - 0.74
     - B2 to VSS, gate AN
   * - Q2
     - npn13G2, Nx = 1
     -
     - C = Y, B = B2, E = VSS
   * - MPF, MNF
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.44, 0.50
     - feedback inverter, Y to YN
   * - MP3, MN3
     - sg13_lv_pmos, sg13_lv_nmos
     - 1.12, 0.74
     - full-swing shunts, gate A
   * - MD
     - sg13_lv_pmos, L = 0.5 um
     - 1.12
     - decap, gate VSS

Layout
------

The cell is 18.24 um by 7.56 um, with the site ``vultar_dh``. The left MOS
region holds the input inverter, MP1, MN1, MP3 and MN3, the right one holds
the Q2 base drive, MN2, the feedback inverter and the decap. Q1 and Q2 stand
between them and share one bar of their substrate rings (pitch 5.80 um).

* Q1's collector reaches the middle rail on both sides of its emitter strip,
  so VDD runs round the strip on Metal1. Q1's emitter plate carries Y on
  Metal2 to the wires above and below the rail.
* Q2's emitter plate reaches the lower VSS rail on Metal2, and VDD crosses
  Q2's gap on a Metal2 bridge at y = 4.565 um.
* The LEF blocks Metal1 in both gaps of the middle rail and blocks Metal2
  wherever the cell uses it.

The kit's DRC, LVS against the schematic, abutment
with sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_fill_2, and the logic check at
the three corners pass in ``signoff run signoff/vultar.toml`` (run on
2026-12-19, SIGNOFF OPEN). That run reports 137.89 um2 of area and 13.6 fF
of extracted wiring.

Timing and supply current
-------------------------

The tables and plots come from ``char/char.tcl`` run on the netlist of
``signoff extract``, with the kit's models of each corner, ideal supplies
and a straight input ramp whose transition is taken between the kit's 20%
and 80% thresholds. Delay runs from 50% of the input to 50% of the output.
max_capacitance is the largest load at which each npn13G2 stays within its
3.5 mA collector rating with the fastest input at every corner, the fast one
included, although only the typical and slow corners have tables.
The settled output levels come from DC runs of each input state.

.. include:: vultar_binv_1_char.rst

Bipolar headroom
----------------

The table comes from ``benches/binv_swing.sp`` on the extracted netlist, with
100 fF on Y and a 100 ps input edge. A bipolar counts as conducting while
its collector current exceeds 10 uA. The VCE margin is taken to the
process specification's least BVCEO of 1.4 V, and reverse VEB is compared
with its least BVEBO of 1.0 V (section 3.1).

.. include:: vultar_binv_1_figures.rst

* Q1 helps the rise only until Y reaches about 0.5 V, which is VDD less its
  VBE. The rest of the rise is MP3's.
* Q2 conducts until Y is within 10 mV of VSS. Its base keeps its charge
  after YN has turned MP2B off, so Q2 ends the fall in saturation.
* The VCE margin is smallest at the fast corner (74 mV), where VDD is
  1.32 V.
* At the fast corner Q2 peaks at 3.75 mA with only 100 fF, above the
  3.5 mA rating. Its base drive is not limited apart from the load, so the
  characteriser sets max_capacitance to the largest load at which both
  bipolars stay within 3.5 mA at every corner and every input transition of
  the grid (table above). A slower input drives Q2 harder than the fastest
  one at the fast corner, which is why the search covers the whole grid.
  The rows ``binv_q1_ic`` and ``binv_q2_ic`` hold the rating at
  max_capacitance on the supply bench below.

Supply noise
------------

``benches/supply.tcl`` feeds VDD and VSS through 10 ohm each, loads Y with
max_capacitance of the typical Liberty and runs both output edges at every
input transition of the grid. The table gives the worst of them, which the
rows ``binv_ipeak_vdd``, ``binv_ipeak_vss`` (6 mA), ``binv_droop``,
``binv_bounce`` (60 mV), ``binv_q1_ic`` and ``binv_q2_ic`` (3.5 mA) hold.
sg13g2_buf_8 and sg13g2_buf_16 run on the same bench with the same load and
transitions. Their figures are reported beside the cell's and are not held
to the limits.

.. include:: vultar_binv_1_supply.rst

* The last column is the cell's own charge per transition, drawn from VDD
  with 1 fF on Y and ideal supplies, the greatest over the grid's inputs.
* The decap drawn in the cell is one PMOS of 1.12 um x 0.5 um with its gate
  at VSS. It measured 6.3 fF at VDD (``study/review/case3_charge.sp``,
  typical corner, case 3 of the design review). Through 10 ohm its time
  constant is well under 1 ps, so it does not set the droop.
* The droop follows the peak supply current, so its hand calculation is
  the peak VDD current with ideal supplies times 10 ohm.
  ``tests/supply.test`` compares the two at the typical corner with a
  10 ps input and 85 fF. They agree within 15% and the comparison fails when
  the bench's load is doubled.

Quiescent current
-----------------

``benches/quiescent.sp`` holds the supply current in both input states at
the fast corner. The sign-off run above measured 0.50 nA with A low and
1.75 nA with A high, against the 1 uA limit.
