Design review
=============

Before design work, concrete cases were worked through the plan of the
library by reading, hand calculation and scratch runs of ngspice and OpenROAD.
The plan was fixed for each of the twelve findings that came out of it (R1 to
R12), and each finding is held by the check named below.

After the first cell, vultar_binv_1, was built, its layout, build and tests
were probed with deliberate breaks. The plan was changed for what the probes
found, and three of those findings (R15 to R17) are also listed in the first
table with the tests that cover them.

A second review of the plan raised five more cases by reading alone. We ran
the three that concern vultar_binv_1 with ngspice 45 and the kit's models, one
thread per run, and give the results in the second table. The two that
concern parts not built yet were not simulated.

Two findings of the later review of the architecture, R20 and R21, concern
the supply bench, which is now built, and stand in the first table too. So
do R13, R14, R18, R19 and R22, which the emitter resistors, the internal drive
of the output stage and the generator's edge rules answer.

A review of the landed library ran it as a new user would, routed every
cell in a scratch block, ran independent benches and planted a random draw of
deliberate breaks. Its four findings on the plan, R23 to R26, stand in the
first table. The breaks that no test caught each have a test of their own
now (``tests/char.test``, ``tests/clocked.test``, ``tests/liberty.test``,
``tests/lef_view.test``, ``tests/ci_times.test`` and ``tests/review.test``).

The coverage column reflects the pending list and the sign-off run of
2026-12-20 (``signoff run signoff/vultar.toml``, SIGNOFF OPEN).

Findings of the plan review and the first cell
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In vultar_binv_1, A rises with Y at 1.2 V. The first plan gated Q2's
       base pair with the buffered input and a delayed Y, so Q2 got no drive
       during the fall and was left saturated once Y was low (55 uA of static
       current at typ and 100 uA at fast in the review's runs).
     - high
     - Q2's series PMOS pair is gated by AN, the complement of A, and by YN,
       the inverted and delayed Y. The schematic is drawn this way.
     - Spec rows ``binv_iq_low`` and ``binv_iq_high`` (quiescent bench, fast
       corner, at most 1 uA) and sign-off's logic check at the typical and
       slow corners. Both rows and the logic check passed in the last report
       read.
   * - R2
     - A stand-in inverter at typ, 2 pF and a 0.15 ns input drove Q2 to 5.7
       to 6.4 mA and Q1 to 4.5 to 4.9 mA, above the 3.5 mA per emitter of the
       process specification, section 3.1. Sign-off does not look at device
       currents.
     - high
     - A spec row holds each npn13G2 to 3.5 mA x Nx at every corner, and
       max_capacitance on Y is the largest load at which that holds.
     - Spec rows ``binv_q1_ic`` and ``binv_q2_ic`` at typ, slow and fast on
       the supply bench (``benches/supply.tcl``), which run at the
       max_capacitance that ``char/char.tcl`` finds over every input
       transition of the grid. ``tests/char.test`` checks that the rating
       holds there and fails at 1.02 times the load. The rows of
       vultar_bbuf_1 wait for that cell (pending).
   * - R3
     - With 2 pF and 10 ohm in each supply lead, bounce was 62 mV without
       decap and 59.5 mV with 2 pF of decap. Ten ohms and 1 pF give 10 ps
       against a 300 ps edge, so no decap that fits in a cell helps.
     - high
     - The droop and bounce limits apply at max_capacitance, and peak supply
       current is held to 6 mA. The plan first sized the decap for the
       cell's own charge as C = Q / 15 mV. That rule has been dropped, because
       it asks for more gate area than the cell has (case 3 below), and the
       hand calculation of the droop is now the peak supply current times
       10 ohm.
     - Spec rows ``binv_ipeak_vdd``, ``binv_ipeak_vss``, ``binv_droop`` and
       ``binv_bounce`` on the supply bench at typ, slow and fast, and the
       comparison of the droop with the peak supply current times 10 ohm
       in ``tests/supply.test`` (see R21).
   * - R4
     - The equal-area comparison of vultar_bbuf_1 always picked sg13g2_buf_8,
       which loses at 2 pF to sg13g2_buf_16, so the baseline decided the
       answer.
     - high
     - Rise and fall are compared separately against every sg13g2_buf drive
       up to buf_16, against parallel buf_16 of equal area and by area x
       delay, and "no crossover" is a valid result.
     - The crossover study, checked against the independent bench. Neither
       is built yet. Both are listed as pending.
   * - R5
     - In a ring of 30 vultar_binv_1 and a NAND the rise and fall asymmetry
       cancels in pairs, leaving about 0.4 ps against a divider skew of about
       26 ps.
     - high
     - The cell under test alternates with sg13g2_inv_1, so the readout grows
       with the stage count, and the two counters get matched clock paths.
     - A test case with a deliberately skewed inverter netlist that must move
       the readout by the predicted amount. Not built yet. The ring
       oscillators are listed as pending.
   * - R6
     - Two ff groups whose clear names each other's state make OpenSTA warn,
       and sign-off allows no warning.
     - high
     - An internal pin RST serves as both clears, tried with sign-off's
       liberty check before the PFD is drawn. If it is refused, plain arcs
       are written and the reset is held by the PFD's own bench.
     - Sign-off's liberty check on vultar_pfd_1. The internal pin form
       passed ``signoff run tests/cases/pfd_rst_trial.toml --only liberty``
       with no complaint from OpenSTA, once ``next_state`` was written as
       ``"1"`` (OpenSTA warns on ``"1'b1"``). The characterised Liberty
       carries it, with the clear arcs as ``rising_edge`` arcs from the
       other clock, and passes liberty, logic and arcs.
   * - R7
     - The npn13G2 is read into Magic as a read-only cell, so erasing its
       base contact in the Magic script leaves the GDS unchanged and lvs
       would still pass.
     - medium
     - The fault is planted in the KLayout step that writes the PCell GDS.
     - The ``base_contact_removed`` fault, which must fail lvs. It was caught
       by lvs in the last report read.
   * - R8
     - pdngen drew a Metal1 VDD followpin straight across a vultar cell's
       Metal1 blockage without a warning, which on the real cell shorts VDD
       to an emitter.
     - medium
     - The block flow splits every followpin at each vultar gap after pdngen,
       keeps strap vias away from the emitter plate and stops if a VDD shape
       overlaps a gap.
     - A placement test in both orientations and sign-off's routed check. Not
       built yet. The routed block is listed as pending.
   * - R9
     - The characterisation runs of the first release need 8 to 12 minutes on
       two cores, the budgets added up to exactly 60 minutes, and a machine
       with more cores hides an overrun.
     - medium
     - Every step is timed on two cores, setup and hold use a 3 x 3 grid, and
       CI is held to 50 minutes with the ring oscillators' sign-off
       budgeted.
     - The CI times report, written by CI from steps run with
       ``taskset -c 0,1``.
   * - R10
     - A crossover agreement of one step on a 3.16x load grid passes at
       316 fF against 632 fF, and charge per transition was compared with
       nothing.
     - medium
     - Both benches bisect on load and must agree within 25%, with a test
       that doubles the load and must fail. Charge per transition is
       compared with C x VDD plus crowbar charge within 15%.
     - The charge comparison is built. ``char::charge_check`` compares the
       charge that VDD delivers on a rising Y with the load's C x swing plus
       the charge that reaches VSS in the same window, and
       ``char::peak_check`` compares the peak VDD current with C times the
       steepest slope of Y. ``tests/char.test`` runs both at the fastest
       input and max_capacitance at the typical corner, within 15% and 25%,
       and both fail when the simulated load is doubled. The independent
       bench and its crossover agreement are not built yet
       (``project:bench:independent``, pending).
   * - R11
     - With every pad left to a later release, the first tape-out's rings
       could give no silicon data.
     - medium
     - The first release gives the rings their own VDD and VSS pads, the
       enable input and the divider outputs from sg13g2_io, away from the
       analog pads.
     - The ring-oscillator sign-off configuration. Not built yet. Listed as
       pending with the rings.
   * - R12
     - A bridge 0.22 um above the emitter's 1.85 um Metal2 plate failed
       Mn.e, which asks 0.24 um once the parallel run exceeds 1 um.
     - medium
     - The Metal2 bridge runs at y = 4.565 um or higher. The same trial set
       the NWell at 1.21 um from TRANS and allowed a shared ring bar at a
       5.80 um pitch.
     - Sign-off's drc on every bipolar cell. The template places the bridge
       at y = 4.565 um, and vultar_binv_1 had no violation in the kit's DRC
       in the last report read.
   * - R13
     - vultar_binv_1 passed the 3.5 mA rating at 85 fF (fast corner, 10 ps
       input) and at about 280 fF (typical corner, 50 ps input). With Y held
       high Q2 drew 11.7 mA on 75 uA of base current, so the rated load was
       85 fF, below any load where a bipolar driver could beat CMOS.
     - high
     - Each npn13G2 has an rppd emitter resistor from the kit's PCell, so
       that its collector current cannot pass (VB - VBE) / RE at any load.
       A bench holds Y at the opposite rail, and every bipolar cell's
       max_capacitance is at least 1 pF.
     - Spec rows ``binv_q1_held`` and ``binv_q2_held`` (``benches/binv_held.sp``,
       fast corner), ``binv_q1_ic`` and ``binv_q2_ic`` at max_capacitance on
       the supply bench at every corner, and ``binv_max_capacitance``, which
       reads the characterised max_capacitance. ``tests/benches.test``
       compares the held current with (VB - VBE) / RE from the kit's rppd
       model and fails with RE doubled or halved.
   * - R14
     - Q1 stops conducting near Y = 0.5 V, so the rise through 50% is
       carried by MP3, which was 1.12 um wide. At 1 pF the rise took 1.2 ns
       against 0.23 ns for sg13g2_buf_16 (typical corner, extracted
       netlists, 50 ps input).
     - high
     - MP3 and MN3 are parameters of the generator of their own, folded into
       fingers, and variables of the sizing study. vultar_binv_1 is drawn
       with MP3 at 6 um and MN3 at 3 um as a first size.
     - ``doc/cells/drive.tcl`` (``make drive``), which runs vultar_binv_1,
       sg13g2_buf_8 and sg13g2_buf_16 on one bench at 300 fF and 1 pF for
       the datasheet. The final sizes wait for the sizing study
       (``project:study:sizing``, pending).
   * - R15
     - Two vultar_binv_1 in one column, the upper one mirrored about their
       shared VSS rail, as OpenROAD's alternating vultar_dh rows place them.
       Metal2 and Via1 drawn 0.015 um from the lower edge next to Q2 broke
       M2.b and V1.b in the kit's DRC deck, and sign-off's abutment check
       did not notice.
     - high
     - Every shape other than the rails and the taps under them keeps half
       its layer's spacing from the top and bottom cell edges (Metal2
       0.105 um, Via1 0.11 um). A ``tool:`` row on the pending list records
       that sign-off's abutment check does not reach a mirrored stack.
     - ``tests/stack.test``, which runs the kit's KLayout DRC deck on
       vultar_binv_1 stacked on itself as R0 over R0, MX over R0 and R0 over
       MX, and the pending row ``project:tool:mirrored_stack``, whose reason
       starts with 'tool:'.
   * - R16
     - A truncated npn13G2 PCell GDS, a kit folder named nokit, and generator
       parameters that Magic's DRC refuses (3 errors at nx_up = 2, 1 at
       nx_down = 2, 4 at a gate length of 0.5 um, 36 with every width at
       0.15 um) each let the build exit with 0. The nokit case also left a
       0-byte GDS that the next build kept.
     - medium
     - Every step that runs Magic reads its log and fails on any error, and
       a cell's GDS is written only when Magic's DRC finds nothing, so no
       GDS or LEF is left behind. The Nx = 2 errors were the generator's own:
       the Y1 wire now keeps the wide-metal space (M1.e) from the 0.44 um
       collector bar of an Nx = 2 device, and Q2's collector strip starts on
       its own bar. Two devices that share a ring bar are read as one cell,
       because Magic reported the overlap of two read-only cells as a CIF
       error.
     - The ``magic-*`` tests in ``tests/layout.test`` (the truncated GDS and
       the nokit kit through ``make views`` on a copy, a Metal1 sliver drawn
       by a test script, and the log check itself), each of which must fail
       and leave no GDS or LEF. The generator now refuses what Magic's DRC
       would refuse, and ``tests/generator.test`` builds a fixed list of
       corner cases (every width at 0.30 um and at 8 um, Nx = 4 on either
       device or both, long gates), each clean in Magic's DRC and, stacked on
       itself in three flips, in the kit's KLayout deck.
   * - R17
     - A LEF writer that blocked the whole middle rail passed the LEF
       stand-in test. A bench with the sign of the reverse VEB flipped passed
       its tests, so a forward VEB of 0.97 V was signed off as a reverse VEB
       under 1 V.
     - medium
     - The LEF stand-in compares the LEF with the layout, and every bench
       figure is compared at one point with a hand calculation or a second
       simulation.
     - ``tests/lef_view.test``, which compares the LEF with the layout, and
       ``tests/benches.test``, which compares each figure of the swing bench
       with a hand calculation. Each break is kept under ``tests/faults/`` as
       a planted fault that must fail.
   * - R18
     - An emitter resistor of 93 ohm at Nx = 1, with Q1's base at VDD and Y
       held at 0 V at the fast corner. The rppd is 6.5% lower there and the
       npn13G2 model heats itself with a time constant of about 5 ns, so Q1
       settled at 3.72 mA.
     - high
     - RE is sized on the held bench at the fast corner with self-heating
       and the resistor's fast value. vultar_binv_1 uses an rppd of 1.8 um
       by 0.5 um, about 104 ohm at the fast corner, and the bench holds each
       state for 50 ns.
     - Spec rows ``binv_q1_held`` and ``binv_q2_held`` at the fast corner.
   * - R19
     - A 10 ps input with 1 fF on Y at the fast corner lifted the extracted
       vultar_binv_1's Vce to 1.405 V on both bipolars, past the least BVceo
       of 1.4 V, because A coupled into Y through MP3 and MN3. A wider MP3
       made it worse (1.68 V at 11.2 um on the schematic).
     - high
     - A drives only the input inverter. The output stage, MP3 and MN3
       included, is driven from AB, an inverter behind AN, so the edge that
       reaches Y is set inside the cell whatever the input transition.
     - Spec rows ``binv_q1_vce_edge``, ``binv_q2_vce_edge``,
       ``binv_q1_veb_edge`` and ``binv_q2_veb_edge`` (``benches/binv_edge.sp``),
       the fastest Liberty input into 1 fF and into 2 pF at the fast corner.
   * - R20
     - sg13g2_buf_16 draws 6.27 mA at 1 pF with a 10 ps input at the fast
       corner, so a comparison that holds only the vultar cell to 6 mA leans
       against it by construction.
     - medium
     - The limits stay. Kit buffers run on the same supply bench and their
       figures are reported beside the cell's.
     - ``benches/supply.tcl`` runs sg13g2_buf_8 and sg13g2_buf_16 at
       vultar_binv_1's max_capacitance and input transitions, and the
       datasheet's supply table gives their peak currents beside the
       cell's. The sizing and crossover reports are not built yet
       (``project:study:sizing``, ``project:study:crossover``, pending).
   * - R21
     - Q / C gave 127 mV of droop for vultar_binv_1 unloaded at typ while
       the simulated droop was 6.8 mV, because 10 ohm x 0.2 pF is 2 ps and
       the droop follows the peak current.
     - medium
     - The hand calculation of the droop is the peak supply current times
       10 ohm, and the rule C = Q / 15 mV is dropped.
     - ``supply::droop_check`` in ``benches/supply.tcl`` takes the peak VDD
       current with ideal supplies and the droop through 10 ohm leads.
       ``tests/supply.test`` runs it at the typical corner, 10 ps and 85 fF,
       where the two agree within 15%, and with the bench's load doubled,
       where the comparison fails.
   * - R22
     - A two-device cell with its rings 0.4 um from each side edge, beside
       sg13g2_slgcp_1, whose NWell reaches 0.30 um past its edge. That NWell
       lands 1.00 um from the TRANS marker against the 1.21 um of rule
       npnG2.d.
     - medium
     - The generator refuses a layout whose npn13G2 ring comes within
       0.61 um of a side edge, and ``library.abuts`` names sg13g2_slgcp_1,
       sg13g2_dlhq_1 and sg13g2_o21ai_1, the kit cells with the widest NWell
       overhang. The same neighbours draw pSD 0.16 um past their edge, so
       every PMOS diffusion of the generator keeps 0.70 um from a side edge,
       and vultar_tdcdly_1's first inverter moved 0.02 um in.
     - Sign-off's abutment check with those neighbours.

   * - R23
     - vultar_pfd_1 in a scratch block of every cell. Its FB pin, a 0.16 um
       Metal1 bar with obstructions 0.18 to 0.20 um away, had no access
       point on rows whose origin has y mod 0.48 um of 0.30 or 0.06 um, and
       detailed routing stopped with DRT-0073 unless the PFD was fixed on the
       other rows before routing. Sign-off's routed check passed the block
       with the PFD fixed.
     - high
     - Every signal pin has an access point at each of the 7 x phases and
       8 y phases of a vultar_dh row, in R0 and MX, with the core origin on
       the 0.06 um grid. The PFD's pins are redrawn.
     - ``tests/pin_access.test``, which runs OpenROAD's ``pin_access`` over
       every cell at every phase and both flips, one pin at a time, and the
       fault ``pfd_fb_old``, which restores the old FB shape and must fail
       it. On the old layout this check named 168 misses: REF as well as FB
       at y phases 0, 0.06, 0.12, 0.24, 0.30 and 0.36 um, at every x phase
       and in both flips. OpenROAD names only the first pin of a cell
       without an access point, so the review's block, with both pins
       connected, showed FB alone. ``study/pins/block.tcl`` placed and
       routed three of each vultar cell among 240 kit cells at two core
       offsets one row apart, and detailed routing ended with 0 violations
       in both runs.
   * - R24
     - The same block reported 0 antenna violations, but the LEF carried no
       ANTENNAGATEAREA or ANTENNADIFFAREA, so no vultar pin was checked.
     - medium
     - The LEF writer gives every signal pin both areas, measured from the
       layout.
     - ``tests/antenna.test``, which compares one input's gate area with a
       hand sum of W x L and one output's diffusion area with the drawn
       diffusion, and the LEF check in ``lef/check_view.tcl``, which fails on
       a signal pin without its area.
   * - R25
     - A line of 16 vultar_tdcdly_1 on extracted netlists, each loaded by the
       next. Rise and fall differed by 2.93% at slow and 2.10% at fast,
       where the bench loaded by four elements printed 0.21% and 0.03%, and
       the row bound the typical corner only.
     - medium
     - ``benches/tdc_edges.sp`` loads the element with the next element and
       the sampler that reads it (sg13g2_dfrbp_1's D input), and the row
       binds at every corner. The datasheet compares the line with lines of
       sg13g2_buf_1 and of sg13g2_inv_1 pairs.
     - Spec rows ``tdc_match`` at typ, slow and fast.
   * - R26
     - ``make test`` on a fresh machine of the project's kind. gnuplot was
       installed only by ``.ci/run``, 15 of 20 datasheet tests failed without
       naming it, and sign-off never ran.
     - medium
     - ``packages.txt`` is the one package list, read by the Makefile and by
       ``.ci/run`` through ``tech/tools.sh``, which installs what is missing
       or stops with one line naming it.
     - ``tests/tools.test``, which hides gnuplot from PATH in a copy and
       expects that line from ``make`` and ``make test``.
   * - DCO
     - vultar_dcodly_1's NMOS switches charged its capacitors towards VDD less
       a threshold, so its fall tail grew with Y's high time.
     - high
     - Capacitors on an internal node buffered to Y, channels held at VSS
       or VDD.
     - Rows ``dcodly_history_settled``, ``dcodly_history_running``,
       ``dcodly_path_sta``.
   * - PFD window
     - A REF edge 0.6 ns after a zero-error pair: vultar_pfd_1 lost it, its
       Verilog model counted it.
     - medium
     - Liberty min_period on REF and FB, and the model holds RST that long.
     - Rows ``pfd_window_lost``, ``pfd_window_model``.

Cases of the second review of the plan
--------------------------------------

All runs use the netlist that ``signoff extract`` writes for vultar_binv_1
(devices and wiring capacitance, no resistors) unless the schematic is named.
Input ramps are linear from rail to rail in the stated time, so their 20% to
80% slew is 0.6 of it. Each transient starts with A low, and A rises once and
falls once, so Y rises with the floating nodes X and B2 where a fall leaves
them. Loads return to the ideal ground. The currents with Y held at a rail are
DC operating points, which include the settled self-heating of the bipolar.
The decks are committed in ``study/review/``, and the driver
``study/review/run.tcl`` runs each deck at the corners named in the
table, one thread per run, and writes every figure to
``build/review/results.txt``. The corners are those of the sign-off limits
file (``char/corners.tcl`` reads them), with every model section that sign-off
loads: typ is tt and typ at 1.20 V and 25 C, slow is ss and wcs at 1.08 V and
125 C, and fast is ff and bcs at 1.32 V and -40 C.

.. list-table::
   :header-rows: 1
   :widths: 18 46 14 22

   * - Case
     - What the runs showed
     - Verdict
     - Covered by
   * - Case 1. The ring loads each tested inverter with one small gate,
       so the bipolars hardly switch and the ring cannot answer the
       question.
     - Not simulated, because the rings are not built. For scale, at 10 fF and
       typ Q1 peaked at only 4.4 uA and Q2 at 0.17 mA
       (``study/review/case2_load_sweep.sp``, typ). The rings'
       description must carry equal fixed load capacitors on the tested
       stages and on the matching reference stages, sized from the crossover
       study and no larger than the tested cell's max_capacitance.
     - not built yet
     - ``project:chip:ring_oscillators`` (pending), whose row carries the
       capacitor rule.
   * - Case 2. Collector current is bounded only through the rated load, so
       max_capacitance may end near 0.1 pF.
     - With a 10 ps input, Q2's peak collector current crosses 3.5 mA
       between 85 fF (3.44 mA) and 90 fF (3.54 mA) at the fast corner, and
       between 260 fF (3.40 mA) and 280 fF (3.504 mA) at typ. Q1 stays lower
       (2.26 mA at 100 fF, fast). The schematic gives 3.496 mA and 3.600 mA
       at 90 fF and 95 fF (fast). At the slow corner both stay under 3.5 mA
       up to 2 pF (Q2 2.94 mA). The largest load where both hold at fast and
       typ is 85 fF. The base drive does bound Ic, but far above the rating.
       At 5 pF Q2 peaks at 8.2 mA (fast) and 6.2 mA (typ), and with Y held
       at VDD Q2 settles at 11.7 mA on 75 uA of base current (fast). With Y
       held at VSS Q1 settles at 13.0 mA (fast). Runs
       ``study/review/case2_load_sweep.sp`` (typ, slow and fast),
       ``study/review/case2_schematic.sp`` (fast) and
       ``study/review/case2_clamp.sp`` (typ and fast).
     - holds for the current design
     - The emitter resistors of R13 and R18 now bound the current at any
       load. ``binv_q1_held`` and ``binv_q2_held`` hold it with Y at the
       opposite rail, ``binv_q1_ic`` and ``binv_q2_ic`` at max_capacitance,
       and ``binv_max_capacitance`` keeps max_capacitance at 1 pF or more.
   * - Case 3. The decap rule C = Q / 15 mV asks for more area than the
       cell has.
     - At typ with Y unloaded and a 10 ps input, the cell draws 25.9 fC from
       VDD when Y rises and 12.5 fC when Y falls (25.4 fC and 11.6 fC with a
       110 ps input). Q includes every charge the VDD source delivers in the
       edge window, namely the internal nodes, Y's own parasitics, crowbar
       and base current. The charge that the input source delivers is not
       included. The rule asks for 25.9 fC / 15 mV = 1.73 pF. The decap
       drawn (PMOS 1.12 um x 0.5 um, gate at VSS) measured 6.3 fF for 20 mV
       at VDD and 4.8 fF averaged from 0 V to VDD, which is 11.3 fF/um2 of
       gate. At that density 1.73 pF needs 153 um2 against a cell of
       18.24 um x 7.56 um (138 um2). Run
       ``study/review/case3_charge.sp`` (typ). With the present decap
       and 10 ohm leads, the droop at 85 fF and the fast corner was 22.7 mV
       (case 4), which is the peak VDD current of 2.27 mA times 10 ohm.
     - holds
     - The plan has dropped the rule (Design review of the architecture,
       R21). Droop and bounce are held by the spec rows ``binv_droop`` and
       ``binv_bounce`` at max_capacitance and every corner, and the hand
       calculation, the peak supply current times 10 ohm, is
       ``supply::droop_check`` in ``tests/supply.test`` (R21). Every
       datasheet states the decap its cell draws and its capacitance at VDD.
   * - Case 4. Supply current and droop are checked at a middle input
       slope and not at the worst one.
     - At the fast corner, 85 fF and 10 ohm in each lead, the peak VDD
       current on the rising edge of Y is 2.27 mA with a 10 ps input and
       2.17 mA with 110 ps (the geometric middle of the 0.01 to 1.2 ns
       range). Droop is 22.7 mV and 21.7 mV. On the falling edge the VSS
       current is 3.34 mA and 3.36 mA and bounce is 33.4 mV and 33.6 mV.
       The fastest input is worst for VDD current and droop, by about 4%,
       and all four figures are within 6 mA and 60 mV. At 2 pF and 10 ps
       the peak VDD current is 7.41 mA with 74 mV of droop and the peak VSS
       current 7.74 mA with 77 mV of bounce, so the plan's former 2 pF
       rating fails all four limits. Run
       ``study/review/case4_supply.sp`` (fast).
     - holds, with a small effect at 85 fF
     - Spec rows ``binv_ipeak_vdd``, ``binv_ipeak_vss``, ``binv_droop`` and
       ``binv_bounce``, which the supply bench (``benches/supply.tcl``) holds
       at the worst input transition of the Liberty grid, both output edges
       and every corner.
   * - Case 5. No limit checks that the PFD has no dead zone at its rated
       load.
     - Not simulated in this review, because the PFD was not built then.
       vultar_pfd_1 now has the bench the case asked for
       (``benches/pfd_dead_zone.sp``), at max_capacitance on UP and DN and
       at every corner.
     - answered by the PFD's bench
     - Spec rows ``pfd_up_level``, ``pfd_dn_level``, ``pfd_dead_zone``,
       ``pfd_lead`` and ``pfd_lag``.
