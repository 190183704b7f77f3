vultar_dcodly_1
===============

Delay stage of the digitally controlled oscillator, ``Y = !A``, whose delay
is set by the code D2 D1 D0. A DCO is a ring of these cells with one code on
all stages. The cell is two sg13g2 rows tall and 26 sites wide.

Circuit
-------

An input inverter drives the internal node X, and two inverters buffer X
to Y. The switched load hangs on X. It is seven identical NMOS capacitors
whose gates are X, one for D0, two for D1 and four for D2. The channels of
one bit's capacitors are joined in one node (C0, C1 or C2). Two NMOS
switches gated by the bit tie that node to VSS, and a PMOS gated by the bit
holds it at VDD while the bit is low.

With the bit high, the node is held at VSS, and the capacitors' channels
form once X is above the NMOS threshold. They draw the same charge from X on
every edge, however long X was high or low before it. With the bit low, the
node is at VDD, no channel forms at any level of X, and the units load X
with their overlap and depletion capacitance alone. No node of the load
floats in either state.

The load acts mostly on the upper part of the swing, so an edge of X is
slow near VDD and fast below. A cell timed from a ramp of the same 20% to
80% slew would be timed 15% to 20% fast behind such an edge, which is why X
stays inside the cell and Y is driven by a plain inverter. In a scratch run
on 2026-12-20 of an earlier draw with the load on Y (typical corner,
extracted netlists), a vultar_dcodly_1 driven by another fell in 257 ps,
against 215 ps behind a ramp of the same slew.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Layer
   * - A
     - input
     - Metal1, right, just below the middle rail
   * - D0, D1, D2
     - input
     - Metal1, one bar each over its own bit, above the NMOS strip
   * - Y
     - output
     - Metal1, right, between the upper rows
   * - VDD
     - supply
     - Metal1 middle rail
   * - VSS
     - ground
     - Metal1 outer rails, joined through the row above and below

.. list-table:: Devices (L = 0.13 um unless stated)
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - Connection
   * - MPA, MNA
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.84, 0.42
     - input inverter, A to X
   * - MP1, MN1, MP2, MN2
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.84, 0.42
     - output buffer, X to X2 and X2 to Y
   * - MS0, MS1, MS2
     - sg13_lv_nmos
     - 2 x 0.58 each
     - switches, C0, C1, C2 to VSS, gates D0, D1, D2
   * - MU0, MU1, MU2
     - sg13_lv_pmos
     - 0.42
     - pull-ups, VDD to C0, C1, C2, gates D0, D1, D2
   * - MC0, MC1, MC2
     - sg13_lv_nmos, L = 0.59 um
     - 1, 2 and 4 x 0.58
     - capacitors, gate X, source and drain C0, C1, C2
   * - MD
     - sg13_lv_pmos, L = 1.115 um
     - 6 x 1.12
     - decap, gate on VSS, source, drain and bulk on VDD

Layout
------

The cell is 12.48 um by 7.56 um on the site ``vultar_dh``. One NMOS strip
across the lower NMOS row holds the three bits in turn (VSS, D, C, X, C,
..., X, C, D, VSS), and neighbouring bits share their VSS contact. The X
gates run down to a poly line under the strip, and the D gates of each bit
up to a poly line over it. The C contacts of a bit meet in a Metal1 bar just
over the strip, which the bit's pull-up PMOS in the lower PMOS row reaches
from above. The input inverter stands right of the strip. X leaves the poly
line at a contact beside the input inverter's output and rises in poly
under the middle rail, through a cut in the ntap strip, to the gate of the
first buffer inverter in the upper half. The second buffer inverter stands
beside it and drives Y. The gates of the PMOS nearest the right edge keep
0.77 um from it for the pSD of sg13g2_slgcp_1. The rest of the upper PMOS
row holds the decap, six PMOS gates on VSS. The layout comes from
``vultar::capstack`` in ``layout/mos.tcl``.

The kit's DRC, LVS against the schematic, abutment with sg13g2_inv_1,
sg13g2_nand2_1, sg13g2_fill_2, sg13g2_slgcp_1, sg13g2_dlhq_1 and
sg13g2_o21ai_1, the LEF check and the logic check at the typical and slow
corners pass in ``signoff run signoff/vultar.toml`` of 2026-12-20 on commit
3db1390 (SIGNOFF OPEN, for rows of cells not drawn yet), and
``tests/stack.test`` passes the cell stacked on itself in every flip. That
run reports 94.35 um2 of area and 10.71 fF of extracted wiring.

Characterisation
----------------

The delay tables hold the code 111, the slowest, which ``dco_codes`` below
shows for both edges at every corner. The code inputs switch no output, so
their capacitance and their own energy come from runs of each input's edges
in every state of the other inputs. The energy is written per state of the
other inputs, with its ``when``.

Timing and supply current
-------------------------

The tables and plots come from ``char/char.tcl`` run on the netlist of
``signoff extract``, with the kit's models of each corner, ideal supplies
and a straight input ramp whose transition is taken between the kit's 20%
and 80% thresholds. Delay runs from 50% of the input to 50% of the output.
max_capacitance is 300 fF, the limit of every MOS-only cell.
The settled output levels come from DC runs of each input state.

.. include:: vultar_dcodly_1_char.rst

Timing against the Liberty
--------------------------

``benches/dcodly_history.tcl`` runs the cell at the code 111 on the
Liberty's own stimulus and compares cell_fall and fall_transition with the
tables, from a settled stage (the DC point with A low) at 1, 6.7, 44.8 and
300 fF, and with Y high for 1 ns before the fall at 1 and 6.7 fF, each at
input transitions of 10 and 177 ps. A point's figure is its miss over the
larger of 5% and 2 ps, and the rows ``dcodly_history_settled`` and
``dcodly_history_running`` hold the worst to 1.

``benches/dcodly_path.sp`` runs a path of sg13g2_buf_2, two
vultar_tdcdly_1, two vultar_dcodly_1 at 111, vultar_binv_1 and sg13g2_inv_1
into 100 fF, from a 50 ps ramp, and ``benches/dcodly_path.tcl`` times the
same path in OpenSTA with the Liberty of both libraries. Its figure is the
least, over the vultar stages and three input edges, of the OpenSTA delay
over the ngspice delay less 5% or 2 ps, and the row ``dcodly_path_sta``
holds it at 1 or more.

.. list-table:: Timing against the Liberty (``signoff sim`` of both benches on 2026-12-20, cell as drawn here)
   :header-rows: 1

   * - Corner
     - Settled, worst miss over the bound
     - Running, worst miss over the bound
     - 10 ps into 1 fF, cell_fall, ngspice and table (ps)
     - Second vultar_dcodly_1 falling, ngspice and OpenSTA (ps)
     - Path, least OpenSTA over bound
   * - typ_1p20V_25C
     - 0.018
     - 0.015
     - 242.1, 242.2
     - 258.3, 258.1
     - 1.033 (vultar_binv_1)
   * - slow_1p08V_125C
     - 0.017
     - 0.010
     - 392.0, 392.1
     - 419.8, 419.4
     - 1.033 (vultar_binv_1)

Code steps
----------

``benches/dco_codes.sp`` drives the cell from another vultar_dcodly_1 and
loads it with a third, all three at the same code, as in the ring. The row
``dco_monotonic`` holds the least step between successive codes, over both
edges, above zero at every corner. The stretch row ``dco_range`` prints the
range of the edge that tunes least and gates nothing, because the
specification names no range.

.. include:: vultar_dcodly_1_codes.rst

Supply noise
------------

``benches/supply.tcl`` feeds VDD and VSS through 10 ohm each, loads Y
with 300 fF and runs both edges of A at the codes 000 and 111 at every input transition of the grid. The
table gives the worst of them, which the rows ``dcodly_ipeak_vdd``,
``dcodly_ipeak_vss`` (6 mA), ``dcodly_droop`` and ``dcodly_bounce``
(60 mV) hold. The last columns are the cell's own charge per transition,
drawn from VDD with 1 fF on Y and ideal supplies.

.. include:: vultar_dcodly_1_supply.rst

The decap drawn in the cell is listed below, with its capacitance at VDD
from an AC run of the extracted devices (``make decap``) beside its
oxide capacitance Cox x W x L.

.. include:: vultar_dcodly_1_decap.rst

Quiescent current
-----------------

``benches/quiescent_dcodly.sp`` reads the supply current 1 ns before the end
of each held state, at every corner, and the row ``dcodly_iq`` holds the
largest to 1 uA at the fast corner. Every node of the cell is driven in
every state, so the reading is the leakage of its devices.

.. include:: vultar_dcodly_1_quiescent.rst
