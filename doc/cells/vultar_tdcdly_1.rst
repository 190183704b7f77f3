vultar_tdcdly_1
===============

Delay element of the time-to-digital converter, ``Y = A``. A TDC line is a
chain of these cells, each loaded by the next one and by the sampler that
reads it, so its rise and fall delays must match. The cell is two sg13g2 rows
tall and 5 sites wide.

Circuit
-------

Two CMOS inverters in series. The second is two units of the first, so each
stage has the same ratio of PMOS to NMOS width and the delay of the pair is
the same for both edges of A.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Layer
   * - A
     - input
     - Metal1, lower half
   * - Y
     - output
     - Metal1, upper half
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
   * - MP1, MN1
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.84, 0.42
     - first inverter, A to AN
   * - MP2, MN2
     - sg13_lv_pmos, sg13_lv_nmos
     - 2 x 0.84, 2 x 0.42
     - second inverter, AN to Y
   * - MD
     - sg13_lv_nmos, L = 0.40 um
     - 0.39
     - decap, gate on VDD, source, drain and bulk on VSS

Layout
------

The cell is 2.40 um by 7.56 um on the site ``vultar_dh``. The first inverter
stands in the lower row and the second, with two fingers, in the upper row.
AN reaches the second inverter's gates on poly under the middle rail, which
cuts the ntap strip once. The decap NMOS stands right of the first inverter in the
lower row, with its channel running up the row, and fills the width that the
pSD keep-outs leave there. The layout comes from ``layout/mos.tcl``.

The first inverter starts 0.66 um from the left edge, so that its pSD keeps
0.31 um from the pSD that sg13g2_slgcp_1 draws 0.16 um past its own edge
(pSD.b).

The kit's DRC, LVS against the schematic, abutment with sg13g2_inv_1,
sg13g2_nand2_1, sg13g2_fill_2, sg13g2_slgcp_1, sg13g2_dlhq_1 and
sg13g2_o21ai_1, the LEF check and the logic check at the three corners
pass in ``signoff run signoff/vultar.toml`` of 2026-12-20, and
``tests/stack.test`` passes the cell stacked on itself in every flip. That
run reports 18.14 um2 of area and 1.79 fF of extracted wiring.

Timing and supply current
-------------------------

The tables and plots come from ``char/char.tcl`` run on the netlist of
``signoff extract``, with the kit's models of each corner, ideal supplies
and a straight input ramp whose transition is taken between the kit's 20%
and 80% thresholds. Delay runs from 50% of the input to 50% of the output.
max_capacitance is 300 fF, the limit of every MOS-only cell.
The settled output levels come from DC runs of each input state.

.. include:: vultar_tdcdly_1_char.rst

Matched edges
-------------

``benches/tdc_edges.sp`` drives the cell from another vultar_tdcdly_1 and
loads it with four more, as in the TDC line. The row ``tdc_match`` holds the
difference of the two delays to 5% of their mean at the typical corner. The
stretch row ``tdc_match_slow`` prints the slow corner's figure and gates
nothing, because the specification states the match at the typical corner.

.. include:: vultar_tdcdly_1_edges.rst

Supply noise
------------

``benches/supply.tcl`` feeds VDD and VSS through 10 ohm each, loads Y
with 300 fF and runs both edges of A at every input transition of the grid. The
table gives the worst of them, which the rows ``tdcdly_ipeak_vdd``,
``tdcdly_ipeak_vss`` (6 mA), ``tdcdly_droop`` and ``tdcdly_bounce``
(60 mV) hold. The last columns are the cell's own charge per transition,
drawn from VDD with 1 fF on Y and ideal supplies.

.. include:: vultar_tdcdly_1_supply.rst

The decap drawn in the cell is listed below, with its capacitance at VDD
from an AC run of the extracted devices (``make decap``) beside its
oxide capacitance Cox x W x L.

.. include:: vultar_tdcdly_1_decap.rst

Quiescent current
-----------------

``benches/quiescent_tdcdly.sp`` reads the supply current 1 ns before the end
of each held state, at every corner, and the row ``tdcdly_iq`` holds the
largest to 1 uA at the fast corner.

.. include:: vultar_tdcdly_1_quiescent.rst
