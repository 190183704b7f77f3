vultar_dcodly_1
===============

Delay stage of the digitally controlled oscillator, ``Y = !A``, whose delay
is set by the code D2 D1 D0. A DCO is a ring of these cells with one code on
all stages. The cell is two sg13g2 rows tall and 18 sites wide.

Circuit
-------

A CMOS inverter drives Y. Seven identical units hang on Y, each an NMOS
switch in series with an NMOS capacitor whose source, drain and bulk are on
VSS. D0 switches one unit, D1 two and D2 four, so the switched load grows by
one unit at every step of the code.

An NMOS switch passes a high level only up to VDD less its threshold. On a
rising Y the switched capacitors charge while Y is still low, so they slow
the rise by the full unit. On a falling Y they hold some 0.7 V and the
switch conducts only once Y is below that, after its 50% point. In a
scratch run of the extracted netlist on 2026-12-19 (typical corner, driving
stage at the code 000), the fall delay of Y moved by only 0.2 ps per step,
against 6.5 to 9 ps for the rise. In a ring every stage carries the same code, so each input edge
is slowed too, and the fall gains some 3 ps per step (table below). The
tuning of the ring's period comes mostly from the rise of each stage.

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
     - Metal1, one bar each above the lower VSS rail
   * - Y
     - output
     - Metal1, across the lower row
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
   * - MP, MN
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.84, 0.42
     - inverter, A to Y
   * - MS0, MS1, MS2
     - sg13_lv_nmos
     - 1, 2 and 4 x 0.42
     - switches, Y to C0, C1, C2, gates D0, D1, D2
   * - MC0, MC1, MC2
     - sg13_lv_nmos, L = 0.6 um
     - 1, 2 and 4 x 0.6
     - capacitors, gates C0, C1, C2
   * - MD
     - sg13_lv_pmos, L = 0.36 um
     - 1.12
     - decap, gate on VSS, source, drain and bulk on VDD

Layout
------

The cell is 8.64 um by 7.56 um on the site ``vultar_dh``. The seven units
stand side by side at a pitch of 1.02 um, each with its switch in the lower
NMOS row and its capacitor in the upper NMOS row, joined by the capacitor's
gate poly under the middle rail. The inverter stands to the right of the
units, and the decap PMOS fills the free part of the upper half, right of
the last capacitor unit. The layout comes from ``layout/mos.tcl``.

The kit's DRC, LVS against the schematic, abutment with sg13g2_inv_1,
sg13g2_nand2_1, sg13g2_fill_2, sg13g2_slgcp_1, sg13g2_dlhq_1 and
sg13g2_o21ai_1, the LEF check and the logic check at the three corners pass
in ``signoff run signoff/vultar.toml`` of 2026-12-20 (SIGNOFF OPEN, for
rows of cells not drawn yet), and ``tests/stack.test`` passes the cell
stacked on itself in every flip. That run reports 65.32 um2 of area and 9.91 fF of extracted
wiring.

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
largest to 1 uA at the fast corner. The reading comes from a transient and
is not the settled current, because a switched capacitor still charges
through its switch after 19 ns. In a scratch run of the schematic on
2026-12-19 (fast corner), A low with the code 100 read 0.030 uA in the
transient against 0.0008 uA at the DC operating point.

.. include:: vultar_dcodly_1_quiescent.rst
