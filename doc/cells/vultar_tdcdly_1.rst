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
run reports 18.14 um2 of area and 2.12 fF of extracted wiring.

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

``benches/tdc_edges.sp`` places the cell in the middle of a line of five
vultar_tdcdly_1. Each element is loaded by the next one and by the D input of
a sg13g2_dfrbp_1 with CLK low, which stands in for the TDC's sampler until
vultar_sampler_1 exists. The two elements ahead shape the edge at A, and the
two after Y load it as the rest of the line would. Sign-off simulates the
flip-flop from the kit's layout, extracted like our cell. The rows
``tdc_match``, ``tdc_match_slow`` and ``tdc_match_fast`` hold the difference
of the two delays to 5% of their mean at the typical, slow and fast corners,
and all three pass in ``signoff run signoff/vultar.toml --only spec`` at
commit dccae50.

.. include:: vultar_tdcdly_1_edges.rst

TDC line
--------

``make tdcline`` runs ``doc/cells/tdc_line.tcl``, which simulates three lines
of 16 stages on ``benches/tdc_line.sp``: vultar_tdcdly_1 from its extracted
netlist, and sg13g2_buf_1 and pairs of sg13g2_inv_1 from the kit's netlists.
Each stage is loaded by the next and by the D input of a sg13g2_dfrbp_1 with
CLK low. The 16 stages draw VDD and VSS through 10 ohm each, as in the supply
bench. A stage ahead of the line, one after it and the samplers run from an
ideal supply, so the leads carry the current of the stages alone.

- Delay per stage is the time from node 4 to node 12 at half VDD, divided by
  eight.
- The peak currents are the largest in each lead over a whole edge, and the
  charge is that drawn from VDD over a whole edge, divided by 16.
- Areas come from the LEF SIZE of each cell.
- The driver compares its delay per stage at the typical corner with
  ``benches/tdc_edges.sp`` on the same netlists, and fails on a difference
  over 2%.

.. include:: vultar_tdcdly_1_line.rst

On this bench vultar_tdcdly_1 is as fast as the kit's lines and draws about
as much from the supply, in 2.5 times the area of sg13g2_buf_1 and 1.7 times
that of an inverter pair. At the typical corner:

- Against the inverter pair it is quieter, with a 7% lower peak VDD current
  (0.208 mA against 0.224 mA) and 11% less charge per stage over a rise and a
  fall (14.6 fC against 16.5 fC).
- Against sg13g2_buf_1 it is not. Its peak VDD current is 6% higher (0.208 mA
  against 0.197 mA), the VSS peaks differ by about 1%, and it draws under 1%
  less charge over a rise and a fall. The buffer is 2% slower per stage
  (60.6 ps against 59.4 ps).
- It matches best, 0.01% against 0.18% for sg13g2_buf_1 and 1.65% for the
  pair. At the slow corner it matches worst (1.87% against 0.50% and 1.15%),
  and at the fast corner it ties with the pair (1.02% against 0.98%) behind
  sg13g2_buf_1 (0.30%). Every line stays well inside 5%.

The element therefore does not earn its area on the supply figures, which
the TDC's users need most, against sg13g2_buf_1, and stands in
``signoff/pending`` until it is redrawn. It wins only on its match
at the typical corner and on its supply figures against the inverter pair.
The kit's netlists are simulated with the models' own estimate of the
parasitics (pre_layout=1), and our cell from its extraction. We therefore ran
the driver once more with the three kit cells extracted by ``signoff
extract`` (``tclsh doc/cells/tdc_line.tcl -corners typ_1p20V_25C
-kit-netlist`` on the three netlists, at commit 850207b, before the decap
was drawn). There the peak VDD
current of vultar_tdcdly_1 was 0.213 mA against 0.197 mA for sg13g2_buf_1,
the buffer was 2% to 3% slower, and the pair was 7% to 10% faster than our cell,
so the conclusion above stands.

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
