vultar_binv_1
=============

Full-swing BiCMOS inverter, ``Y = !A``, with one npn13G2 (Nx = 1) in each
half of the totem pole. The cell is two sg13g2 rows tall and 52 sites wide.

Circuit
-------

Q1 is an emitter follower from VDD to Y and Q2 pulls Y down in
common-emitter mode. Each has an rppd emitter resistor (R1 to Y, R2 to VSS)
of 1.8 um by 0.5 um, about 104 ohm at the fast corner, so its collector
current cannot pass (VB - VBE) / RE at any load, the output held at the
opposite rail included.

A drives only the input inverter, which makes AN. A second inverter makes
AB from AN, and every other gate of the output stage hangs on AN or AB. A
fast edge on A therefore reaches Y through two stages of the cell's own, so
it cannot lift Y past VDD or below VSS by coupling through the shunts.

* Q1's base is charged from VDD by MP1 while AB is low, and MN1 discharges
  it into Y when AB rises, so its base-emitter junction is never reversed
  (BiCMOS for Speed, Sections 2.2 and 2.3).
* Q2's base is fed from VDD through MP2B and MP2A in series, which conduct
  only while A is high (AN low) and Y has not yet fallen (YN low). MN2
  discharges it when A falls and MN2F once Y has fallen, so it never floats.
  The four form a NOR of AN and YN.
* MP3 and MN3 finish the swing to both rails. Q1 stops conducting near
  Y = 0.5 V, so MP3 carries the rise through its delay point, and it is six
  fingers wide. The sizing study sets its final width.
* The feedback inverter makes YN. A PMOS with its gate at VSS serves as
  decap.

.. list-table:: Devices (L = 0.13 um unless stated)
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - Connection
   * - MPI, MNI
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.84, 0.42
     - input inverter, A to AN
   * - MPB, MNB
     - sg13_lv_pmos, sg13_lv_nmos
     - 1.12, 0.74
     - AN to AB
   * - MP1
     - sg13_lv_pmos
     - 1.12
     - VDD to B1, gate AB
   * - MN1
     - sg13_lv_nmos
     - 0.47
     - B1 to Y, gate AB
   * - Q1, R1
     - npn13G2 Nx = 1, rppd 1.8 um x 0.5 um
     -
     - C = VDD, B = B1, E = E1; R1 from E1 to Y
   * - MP2B, MP2A
     - sg13_lv_pmos
     - 1.12, 1.12
     - VDD to B2 in series, gates YN and AN
   * - MN2, MN2F
     - sg13_lv_nmos
     - 0.74, 0.74
     - B2 to VSS, gates AN and YN
   * - Q2, R2
     - npn13G2 Nx = 1, rppd 1.8 um x 0.5 um
     -
     - C = Y, B = B2, E = E2; R2 from E2 to VSS
   * - MPF, MNF
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.44, 0.50
     - feedback inverter, Y to YN
   * - MP3, MN3
     - sg13_lv_pmos, sg13_lv_nmos
     - 6.00, 3.00 (six fingers each)
     - full-swing shunts, gate AB
   * - MD
     - sg13_lv_pmos, L = 0.5 um
     - 1.12
     - decap, gate VSS

Layout
------

The generator ``vultar::binv`` draws the cell from its defaults in
``layout/binv_params.tcl``, and ``vultar::binv_netlist`` writes the
schematic of the same parameters, which ``tests/generator.test`` compares
with the hand-written one. The cell is 24.96 um by 7.56 um, with the site
``vultar_dh``.

* The lower left holds the input inverter and the AN to AB inverter, then
  R1. The upper left holds MP3 and MN3 with MP1 and MN1 at their right end,
  all on one gate bar fed with AB over Metal2.
* Q1 and Q2 stand in the middle and share one bar of their substrate rings
  (pitch 5.80 um). Each emitter reaches its resistor on Metal1 level with
  the resistor's upper head, and each base wire runs between the heads.
* The right region holds R2, the base-drive NOR with the decap in the lower
  half, and the feedback inverter in the upper half. The NOR's gates run
  under the middle rail to their pads in the upper half.
* Y runs across the cell between the upper rows, and Q2's collector rises
  to it. AN runs under the resistors and the rings.
* Q1's collector reaches the middle rail on both sides of its emitter strip,
  and VDD crosses Q2's gap on a Metal2 bridge at y = 4.565 um. The LEF
  blocks Metal1 in both gaps of the middle rail and blocks Metal2 wherever
  the cell uses it.
* Every PMOS diffusion keeps 0.70 um from a side edge, because
  sg13g2_slgcp_1 draws its pSD 0.16 um past its edge, and each npn13G2 ring
  keeps at least 0.61 um, because kit cells draw NWell up to 0.30 um past
  theirs.

The kit's DRC, LVS against the schematic, abutment with sg13g2_inv_1,
sg13g2_nand2_1, sg13g2_fill_2, sg13g2_slgcp_1, sg13g2_dlhq_1 and
sg13g2_o21ai_1, and the logic check at the three corners pass in
``signoff run signoff/vultar.toml`` (run on 2026-12-20). That run reports
188.70 um2 of area and 19.0 fF of extracted wiring.

Timing and supply current
-------------------------

The tables and plots come from ``char/char.tcl`` run on the netlist of
``signoff extract``, with the kit's models of each corner, ideal supplies
and a straight input ramp whose transition is taken between the kit's 20%
and 80% thresholds. Delay runs from 50% of the input to 50% of the output.
max_capacitance is the largest load at which each npn13G2 stays within its
3.5 mA collector rating at every corner, the fast one included, and every
input transition of the grid, although only the typical and slow corners
have tables. The emitter resistors hold the rating at any load, so the
search ends at its ceiling of 2 pF, the greatest load of the sizing study.
The settled output levels come from DC runs of each input state.

Sign-off's arcs check re-simulates the tables and passed every point of
vultar_binv_1 but one in the run of 2026-12-20: the fall transition at the
slow corner with a 10 ps input into 2 pF. Its deck steps by up to 0.81 ns
there and read 901 ps against the table's 947 ps. The same deck with a
1 ps step reads 938 ps, so the point stands in ``signoff/pending`` as a
``tool:`` row, and ``live-slow-fall-step`` in ``tests/char.test`` checks it
against a single fall simulated with a 1 ps step.

.. include:: vultar_binv_1_char.rst

Bipolar headroom
----------------

The table comes from ``benches/binv_swing.sp`` on the extracted netlist,
with 1 pF on Y and a 100 ps input edge, a load at which both bipolars carry
current. A bipolar counts as conducting while its collector current exceeds
10 uA. The VCE margin is taken to the process specification's least BVCEO
of 1.4 V, and reverse VEB is compared with its least BVEBO of 1.0 V
(section 3.1).

.. include:: vultar_binv_1_figures.rst

* Q1 helps the rise only until Y reaches about 0.5 V, which is VDD less its
  VBE. The rest of the rise is MP3's.
* Q2 conducts until Y falls to about 0.2 V. By then YN has risen, MP2B is
  off and MN2F empties Q2's base, so Q2 never ends the fall in saturation,
  and MN3 takes Y the rest of the way.

``benches/binv_edge.sp`` drives A with the fastest input of the Liberty grid
(10 ps from 20% to 80%) into 1 fF and into 2 pF at the fast corner, where
VDD is 1.32 V. The rows ``binv_q1_vce_edge`` and ``binv_q2_vce_edge`` hold
the largest VCE to 1.4 V and ``binv_q1_veb_edge`` and ``binv_q2_veb_edge``
the largest reverse VEB to 1.0 V. The sign-off run of
2026-12-20 read a largest VCE of 1.353 V on Q1 and 1.355 V on Q2, both into
1 fF, and a largest reverse VEB of 0.046 V.

``benches/binv_held.sp`` holds Y at the opposite rail for 50 ns in each
input state at the fast corner, the worst load there is, with the npn13G2
heating itself. The rows ``binv_q1_held`` and ``binv_q2_held`` hold each
collector current to 3.5 mA. The sign-off run of 2026-12-20 read
3.19 mA on Q1 and 3.17 mA on Q2. ``tests/benches.test`` compares the
held current with (VB - VBE) / RE, where RE comes from the kit's rppd model
at the fast corner, within 15%.

The peak collector current against load comes from ``doc/cells/drive.tcl``
(``make drive``) on the extracted netlist, with the fastest and the slowest
input of the grid and both output edges, the larger of the two inputs
given.

.. include:: vultar_binv_1_collector.rst

.. figure:: vultar_binv_1_collector.png

   Peak collector current of Q1 and Q2 against load at three corners, with
   the rating of 3.5 mA.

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

The decap drawn in the cell is listed below, with its capacitance at VDD
from an AC run of the extracted devices (``make decap``) beside its
oxide capacitance Cox x W x L.

.. include:: vultar_binv_1_decap.rst

Against the kit buffers
-----------------------

``doc/cells/drive.tcl`` runs vultar_binv_1, sg13g2_buf_8 and sg13g2_buf_16 in one
deck with one source and equal loads at the typical corner, and gives
their delays and transitions at 300 fF and 1 pF beside their areas and the
peak supply currents of the supply bench. It checks the buffer's fall delay
at 1 pF against C x VDD / 2 over its output current at VDD / 2 in every
run, within 25%.

.. include:: vultar_binv_1_drive.rst

In this first sizing vultar_binv_1 is slower than sg13g2_buf_8 on both
edges at 300 fF and at 1 pF, in eight times its area, and sg13g2_buf_16 is
faster still. The rise is carried by MP3 above Y = 0.5 V, and Q2's base
drive and the emitter resistor slow the fall. The sizing study (pending)
sets MP3, the base drive, RE and Nx against these figures.

Quiescent current
-----------------

``benches/quiescent.sp`` holds the supply current in both input states at
the fast corner. The sign-off run of 2026-12-20 measured 0.81 nA with A low
and 1.66 nA with A high, against the 1 uA limit.
