vultar_pfd_1
============

Three-state phase-frequency detector. A rising REF sets UP, a rising FB sets
DN, and once both are set a delayed AND of the two outputs clears both. The
reset delay lets both outputs reach full level at zero phase error, so the
detector has no dead zone. The cell is two sg13g2 rows tall and 34 sites
wide.

Circuit
-------

Each side is a flip-flop whose data input is held high, built from static
gates so that it holds its state with any clock at any corner.

* The clock inverter makes CKB from the side's clock (REF or FB).
* The master latch is M = NOR(RST, MB) with MB = NOR(M, CKB). It is set
  while the clock is low and holds while the clock is high.
* The slave latch is S = NOR(RST, SB) with SB = !(S | CK & M). It takes the
  master's state when the clock rises and holds it after the clock falls.
* A three-finger inverter drives the output (UP or DN) from SB.

The reset is a NAND2 of UP and DN followed by three inverters, the middle
two with 0.3 um gates to lengthen the delay. Because the NAND takes the
outputs themselves, the reset starts only once both outputs have passed its
threshold, and the delay chain holds it off until they approach the rail,
with 300 fF on each.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Layer
   * - REF
     - input, clock
     - Metal1, lower row
   * - FB
     - input, clock
     - Metal1, upper row
   * - UP
     - output
     - Metal1, lower row
   * - DN
     - output
     - Metal1, upper row
   * - VDD
     - supply
     - Metal1 middle rail
   * - VSS
     - ground
     - Metal1 outer rails, joined through the row above and below

.. list-table:: Devices of one side (suffix U on the REF side, D on the FB side; L = 0.13 um)
   :header-rows: 1

   * - Devices
     - W (um), PMOS and NMOS
     - Function
   * - MC1, MC2
     - 0.84, 0.42
     - clock inverter
   * - MM1 to MM4
     - 1.12 in series, 0.42 in parallel
     - M = NOR(RST, MB)
   * - MM5 to MM8
     - 1.12 in series, 0.42 in parallel
     - MB = NOR(M, CKB)
   * - MS1 to MS4
     - 1.12 in series, 0.42 in parallel
     - S = NOR(RST, SB)
   * - MS5 to MS10
     - 1.12, 0.42 and 0.74
     - SB = !(S | CK & M)
   * - MO1, MO2
     - 3 x 1.12, 3 x 0.74
     - output driver

.. list-table:: Reset (L = 0.13 um unless stated)
   :header-rows: 1

   * - Devices
     - W (um), PMOS and NMOS
     - Function
   * - MRA1 to MRA4
     - 1.12, 0.42
     - RB0 = NAND(UP, DN)
   * - MRB1, MRB2
     - 0.84, 0.42, L = 0.3 um
     - R1 = !RB0
   * - MRC1, MRC2
     - 0.84, 0.42, L = 0.3 um
     - RB2 = !R1
   * - MRD1, MRD2
     - 1.12, 0.74
     - RST = !RB2

.. list-table:: Decap
   :header-rows: 1

   * - Devices
     - Type
     - W x L (um)
     - Connection
   * - MD1
     - sg13_lv_nmos, 2 fingers
     - 0.74 x 1.56
     - gate on VDD, source, drain and bulk on VSS
   * - MD2
     - sg13_lv_pmos, 2 fingers
     - 1.12 x 1.56
     - gate on VSS, source, drain and bulk on VDD

Layout
------

The cell is 16.32 um by 7.56 um on the site ``vultar_dh``. The REF side
stands in the lower row and the FB side in the upper row, drawn by the same
procedure of ``layout/pfd.tcl`` mirrored about the middle rail, so both
sides have the same wiring at the same x positions. The reset chain stands
at the right end of the lower row, and RST runs to both sides on Metal2.
The decap fills the upper row right of the FB side.

REF and FB are Metal1 pads of 0.50 um by 0.52 um (REF at x = 4.20 to
4.70 um, y = 1.38 to 1.90 um, and FB mirrored about the middle rail), each
with its poly contact in the middle. A pad is wide enough to hold a Via1 at
every Metal2 and Metal1 track phase. The first layout drew FB as a 0.16 um
Metal1 bar closed in by other shapes, and OpenROAD found no access point
for it on every second row (finding R23 of the design review).
``tests/pin_access.test`` runs ``pin_access`` on every pin of the cell at
the 7 x phases and 8 y phases of a vultar_dh row, in R0 and MX.

The kit's DRC, LVS against the schematic, abutment with sg13g2_inv_1,
sg13g2_nand2_1, sg13g2_fill_2, sg13g2_slgcp_1, sg13g2_dlhq_1 and
sg13g2_o21ai_1, the LEF check and the logic check at the three corners pass
in ``signoff run signoff/vultar.toml`` of 2026-12-20 (SIGNOFF OPEN, for
rows of cells not drawn yet), and ``tests/stack.test`` passes the cell
stacked on itself in every flip. That run reports 123.38 um2 of area and 26.09 fF of extracted
wiring.

Liberty form
------------

Finding R6 of the design review asked which Liberty form sign-off accepts
for a reset that depends on both registers. We tried it with
``signoff run tests/cases/pfd_rst_trial.toml --only liberty`` on a Liberty
file written for the trial (``tests/cases/pfd_rst_trial.lib``) before
characterising the cell.

* Two ff groups ``IQU`` and ``IQD`` with ``clocked_on`` REF and FB, each
  with ``clear : "RST"``, where ``RST`` is an internal pin with
  ``function : "IQU & IQD"``, pass the liberty check with no complaint from
  OpenSTA. On the trial file sign-off noted that it could not check senses
  and missing arcs, because no state followed from the Liberty function.
* ``next_state : "1'b1"`` draws OpenSTA's warning "next_state references
  unknown port b1", so the Liberty writes ``next_state : "1"``.
* The logic check needs a known start, which the configuration gives as
  ``start`` on the slave latches (SU and SD low, SBU and SBD high).

The Liberty therefore holds the ff form with the internal pin. With the
characterised tables in place, sign-off's liberty check asked for the arcs
of the clear as well (FB rise to UP fall, REF rise to DN fall), so each
output has two ``rising_edge`` arcs:

* from its own clock, with rise tables, measured from an empty register,
* from the other clock, with fall tables, measured with the output set
  beforehand, where the other output's rise starts the reset.

A clear arc is measured with the other output at the least load, 1 fF. A
heavier load there delays the reset, because the NAND2 waits for both
outputs, and the tables do not hold that. The energy of each clock's fall is
that pin's own ``fall_power``. The Verilog model has an ``always`` block
per register with ``posedge RST`` as its clear, and one specify path per
arc. RST is a register of the model, held for the reset window after the
pair (see Reset window below). The reset pulse and the pulse widths are held
by the dead-zone bench below.

Timing and supply current
-------------------------

The tables and plots come from ``char/char.tcl`` run on the netlist of
``signoff extract``, with the kit's models of each corner, ideal supplies
and a straight input ramp whose transition is taken between the kit's 20%
and 80% thresholds. Delay runs from 50% of the input to 50% of the output.
max_capacitance is 300 fF, the limit of every MOS-only cell.
The settled output levels come from transient runs with each register
empty and with each set.

.. include:: vultar_pfd_1_char.rst

Dead zone
---------

``benches/pfd_dead_zone.sp`` loads UP and DN with 300 fF, the cell's
max_capacitance, and drives REF and FB with 20 ps edges. At zero phase
error the rows ``pfd_up_level`` and ``pfd_dn_level`` hold each pulse's peak
above 90% of VDD. With REF leading or lagging FB by 5 ps, the rows
``pfd_lead`` and ``pfd_lag`` hold the change of UP width less DN width to at
least half the error. The stretch row ``pfd_dead_zone`` prints the width
difference at zero error.

.. include:: vultar_pfd_1_dead_zone.rst

Reset window
------------

Once the edge that completes a pair has risen, the reset holds both
registers until UP and DN have fallen and the delay chain has let go. A REF
or FB edge inside that window finds its master latch held and is lost.

The Liberty gives the window of each clock as ``min_period`` at the typical
and slow corners. It is the least period at which both clocks rising
together, falling half a period later and the clock rising again one period
after the pair still sets its register, with 300 fF on UP and DN. The
characteriser finds it by halving a bracket at input transitions of 10 and
176.8 ps, takes the greater and adds 5%, because the clock's own driver
moves the window by some 20 ps. OpenSTA reports a REF or FB clock faster
than that with ``report_check_types -min_period``.

The Verilog model holds RST for ``RESET_WINDOW`` ns after the pair, the
greater ``min_period`` of the typical Liberty, and loses a clock edge inside
it as the cell does. A simulation at the slow corner sets the parameter to
the slow Liberty's ``min_period``.

``benches/pfd_window.tcl`` runs two sequences on the extracted netlist, with
REF and FB each driven through a sg13g2_inv_1 and a sg13g2_buf_4 (edges of
about 30 ps) and 300 fF on UP and DN, after a first pair that clears the
power-up state.

* pair: REF and FB rise together and fall 0.3 ns later, and REF rises again
  a gap after the pair.
* fb: REF rises and sets UP, FB rises 2 ns later and completes the pair, and
  REF rises again a gap after that FB edge.

Each sequence runs at fixed gaps (0.6 ns for the pair, 0.3, 0.8, 1.5 and
2.5 ns after FB) and at the gaps of a search for the least gap at which the
cell takes the edge, to 20 ps. The same edges run on the model in Icarus,
with ``RESET_WINDOW`` from the corner's Liberty at the typical and slow
corners and the model's own value at the fast corner, which has no Liberty.
The row ``pfd_window_lost`` holds the number of edges that the model counts
and the cell loses to zero, and ``pfd_window_model`` holds the model's least
gap to at least the cell's in both sequences, at every corner.

The table gives the least gap of each sequence, the window as the greater of
the two, and the highest REF and FB frequency that follows from it, with REF
and FB in phase. With a phase error e between REF and FB, the next edge must
come a window after the later edge of the pair, so the period must be at
least the window plus e.

.. include:: vultar_pfd_1_window.rst

The Liberty's ``min_period`` is 1.68 ns at the typical corner and 2.73 ns at
the slow corner (595 and 366 MHz), about 5% over the window in the table. At
the fast corner the model keeps the typical value, 1.64 times the cell's
window, so a simulation there loses some edges that the cell would take.

Supply noise
------------

``benches/supply.tcl`` feeds VDD and VSS through 10 ohm each, loads UP and DN
with 300 fF and runs REF and FB in both orders, so that each output rises
alone and both fall together, at every input transition of the grid. The
table gives the worst of them, which the rows ``pfd_ipeak_vdd``,
``pfd_ipeak_vss`` (6 mA), ``pfd_droop`` and ``pfd_bounce``
(60 mV) hold. The last columns are the cell's own charge per transition,
drawn from VDD with 1 fF on UP and DN and ideal supplies.

.. include:: vultar_pfd_1_supply.rst

The window in which both outputs fall starts with the other clock's rise,
so its charge holds the other output's rise as well as the reset.

The decap drawn in the cell is listed below, with its capacitance at VDD
from an AC run of the extracted devices (``make decap``) beside its
oxide capacitance Cox x W x L.

.. include:: vultar_pfd_1_decap.rst

Quiescent current
-----------------

``benches/quiescent_pfd.sp`` reads the supply current 1 ns before the end
of each held state, at every corner, and the row ``pfd_iq`` holds the
largest to 1 uA at the fast corner. The reading comes from a transient and
is not the settled current. In scratch runs of the schematic on 2026-12-19
(fast corner), the worst state read 0.0072 uA when held 20 ns and
0.0037 uA when held 60 ns.

.. include:: vultar_pfd_1_quiescent.rst
