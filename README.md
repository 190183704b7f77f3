# Vultar

Vultar is a library of double-height BiCMOS timing cells for the IHP SG13G2
kit, made for a radar front-end group's shuttle test chip. The silicon must
show whether an npn13G2 totem-pole driver beats plain CMOS at 1.2 V, and the
library supplies a DCO and a time-to-digital converter that stay quiet beside
the group's LNA.

A vultar cell is two sg13g2_stdcell rows tall (7.56 um) on its own site
`vultar_dh` (0.48 um wide). VSS runs on Metal1 along both outer edges and VDD
along the middle, with the kit's widths and positions, so a vultar cell abuts
kit cells on both sides and shares their rails. Every cell carries its own
ntap1 and ptap1 strips. The npn13G2 devices and their rppd emitter resistors
come unchanged from the kit's KLayout PCells, and the devices stand in a row
between two MOS regions, one at each cell edge. Neighbouring devices share a
ring bar, so the PCell step writes them as one cell for each pair of emitter
counts. The middle rail is cut over each emitter strip and carried round it
on Metal1 or over it on a Metal2 bridge, and the LEF blocks Metal1 in each
gap.

The cells drawn so far:

| Cell | Function | Width (um) | Datasheet |
|---|---|---|---|
| `vultar_binv_1` | full-swing BiCMOS inverter (Q1 emitter follower pull-up, Q2 common-emitter pull-down, each with an emitter resistor that bounds its current at any load and with base charge removal, and MOS shunts that finish the swing to both rails) | 24.96 | `doc/cells/vultar_binv_1.rst` |
| `vultar_tdcdly_1` | TDC delay element, two inverters with matched rise and fall | 2.40 | `doc/cells/vultar_tdcdly_1.rst` |
| `vultar_dcodly_1` | DCO delay stage, an inverter whose output node carries 1, 2 and 4 MOS capacitor units switched in by D0, D1, D2, buffered to Y by two inverters | 12.48 | `doc/cells/vultar_dcodly_1.rst` |
| `vultar_pfd_1` | three-state phase-frequency detector with a delayed reset | 16.32 | `doc/cells/vultar_pfd_1.rst` |

vultar_binv_1 is drawn by the generator `vultar::binv` (`layout/binv.tcl`),
which takes the emitter count of each npn13G2 (1 to 4), the emitter resistor
and every MOS width from 0.30 um up, folding wide devices into fingers.
`vultar::binv_netlist` (`layout/binv_params.tcl`, plain Tcl) writes the
schematic of the same parameters for the sizing study. The library's own
schematics stay hand-written.

The MOS-only cells keep the middle rail whole. The other cells, the studies,
the routed block and the test structures are listed as open items in
`signoff/pending`.

The characteriser (`char/`) runs ngspice on the netlist that `signoff
extract` writes, with the kit's models of each corner in
`signoff/vultar.limits.toml`, and writes the Liberty of the typical and slow
corners (`lib/`), the supply current and charge of every grid point
(`reports/supply_CORNER.csv`, also user-defined attributes in the Liberty) and
the Verilog models with their specify delays (`cells/CELL/CELL.v`). The grid is
six input transitions from 0.01 to 1.2 ns by seven loads from 1 fF to
max_capacitance, with one more point on each axis where a delay table bends
most. max_capacitance of a bipolar cell is the largest load at which every
npn13G2 stays within 3.5 mA per emitter at every corner with the fastest
input, and that of a MOS-only cell is 300 fF.

A clocked cell (`vultar_pfd_1`) is characterised by `char/clocked.tcl`. Each
run starts with every register empty (`.ic` on its latch nets), sets the
registers of the side inputs that are high, then raises the clock with the
transition under test. The Liberty holds an `ff` group per register, cleared
by the internal pin `RST` (`IQU & IQD`), a `rising_edge` arc from each clock
and the clock's own energy on its fall. Each clock pin carries `min_period`,
the least period at which its edge still counts after a pair, found by
halving a bracket with 300 fF on both outputs, and the Verilog model holds
`RST` for that time (`RESET_WINDOW`) after the pair, as the cell's reset
does. An input that switches no output
(the code inputs of `vultar_dcodly_1`) gets its capacitance and its own
energy from a run of its edges in every state of the other inputs.

## Set-up

On a fresh machine of the project's kind, from the project's root:

    make          # builds every view: npn13G2 PCell GDS, cell layouts, LEF, Liberty, Verilog
    make test     # runs the project's tests and the sign-off

Both commands first run `tech/tools.sh`, which reads `packages.txt`, the one
list of the Debian packages the project uses (tcl, make, patch, util-linux,
git and gnuplot-nox) and of the tools that come with the machine image
(Magic, KLayout, ngspice, Netgen, OpenROAD, OpenSTA and `signoff`). Run as
root, it installs the missing Debian packages with `apt-get`. A tool it
cannot get stops the command with one line that names it, for example
`tools: gnuplot missing; install with: apt-get install gnuplot-nox`.
`.ci/run` runs the same script, then the same two commands on two cores, and
writes `reports/ci_times.md`.

Magic exits 0 after most errors, so every step that runs it passes its log
through `layout/magic_log.tcl`, which fails on an unreadable GDS, an unknown
layer, a CIF conflict or a DRC error and leaves no GDS or LEF behind. A cell
script ends with `vultar::finish`, which writes the GDS only when Magic's DRC
finds nothing.

## Tools

| Tool | Use |
|---|---|
| `signoff` (installed on the machine) | sign-off of the library: DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, spec rows, rebuilt views and planted faults |
| Magic 8.3 with the kit's tech file | cell layout (`layout/`, `cells/`) and the LEF writer (`lef/`) |
| KLayout with the kit's SG13_dev PCells | the npn13G2 and rppd PCell GDS (`layout/npn13g2.py`, `layout/rppd.py`) |
| ngspice 45 | characterisation (`char/`), benches (`benches/`) and studies |
| OpenROAD | the pin-access check (`lef/pin_access.tcl`, every signal pin at the 7 x 8 track phases of a vultar_dh row, in R0 and MX) and the scratch block of `study/pins/` |
| OpenSTA 3.1.0 (`sta`) | the path bench's post script (`benches/dcodly_path.tcl`), which times the path with the kit's Liberty and ours, and the test of vultar_pfd_1's min_period in `tests/clocked.test` |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the Verilog model of vultar_pfd_1 in the reset-window bench (`benches/pfd_window.tcl`) and in `tests/clocked.test` |
| gnuplot (Debian's gnuplot-nox) | datasheet plots (`make datasheets`, `make drive`) and their tests |
| tclsh 8.6 with tcltest | the project's tests (`tests/`) |

The kit is `ihp-sg13g2` under `$PDK_ROOT` (default `/opt/pdk`).

`signoff run signoff/vultar.toml` is the sign-off. Its last line decides:
only `SIGNOFF PASS` is signed off. While `signoff/pending` holds rows the run
ends with `SIGNOFF OPEN`, and CI fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

Where sign-off cannot judge the design, a `tool:` row in `signoff/pending`
says so and a test of ours stands in:

| Row | Stand-in |
|---|---|
| `vultar:lef:vultar_binv_1/size` (the middle rail is cut over each emitter) | `tests/lef_view.test` |
| `project:tool:mirrored_stack` (the abutment check passed a cell that fails when mirrored about its VSS rail) | `tests/stack.test`, the kit's DRC deck on every cell stacked on itself |
| `vultar:arcs:vultar_binv_1/slow_1p08V_125C/slew/A-Y/fall/bend3` (the arcs check's largest time step of 0.81 ns reads this slow fall transition at 2 pF 4% short) | `live-slow-fall-step` in `tests/char.test`, the same edge run with a 1 ps step against the table |

The planted faults are `[[fault]]` entries in `signoff/vultar.toml`, each a
patch under `tests/faults/`. Sign-off applies each to a copy of the project
and requires a check or one of our tests to fail.

## Repository

| Path | Contents |
|---|---|
| `tech/` | template constants, the MOS row table and the grid helpers (`template.tcl`), the site LEF and the tool check (`tools.sh`) |
| `packages.txt` | the Debian packages and machine tools the project uses, read by the Makefile and `.ci/run` |
| `layout/` | Magic procedures for rails, taps, wells, MOS strips, the npn13G2 and the rppd, the BiCMOS inverter generator (`binv.tcl`, its parameters, checks and schematic writer in `binv_params.tcl`), the MOS-only inverter, the switched capacitor stack of vultar_dcodly_1 and the frame (`mos.tcl`), the PFD's sides (`pfd.tcl`), the PCell scripts (`npn13g2.py`, `rppd.py`) and the Magic log check |
| `cells/CELL/` | layout script, hand-written schematic, Verilog model |
| `lef/` | the LEF writer, with each signal pin's antenna areas as Magic measures them, the LEF checks, the pin-access check and the committed `vultar.lef` |
| `char/` | corner table, ngspice runner, characteriser (`char.tcl`, clocked cells and still inputs in `clocked.tcl`), Liberty, CSV and Verilog writer (`liberty.tcl`), Liberty reader, the library's cells (`cells.tcl`) |
| `lib/` | committed Liberty of the typical and slow corners |
| `benches/` | ngspice decks that sign-off runs over the corners, and benches in Tcl. `supply.tcl` runs each cell through 10 ohm supply leads, the bipolar cells beside sg13g2_buf_8 and sg13g2_buf_16. `dcodly_history.tcl` re-simulates grid points of the fall of vultar_dcodly_1 from a settled stage and, at the light loads, from a running one, and `dcodly_path.sp` times a path of vultar stages in ngspice and in OpenSTA (`dcodly_path.tcl`). `pfd_window.tcl` finds the least gap after a completed pair at which vultar_pfd_1 takes a REF edge, and runs the same edges on its Verilog model in Icarus |
| `study/review/` | decks and driver of the runs behind the second review of the plan (`tclsh study/review/run.tcl`) |
| `study/pins/` | a scratch block of every vultar cell among kit cells, placed and routed in OpenROAD (`openroad -exit -no_init study/pins/block.tcl`) |
| `signoff/` | `vultar.toml`, `vultar.limits.toml`, `pending` |
| `tests/` | tcltest files (`tclsh tests/all.tcl [FILE.test ...]`), `cases/` (inputs written here), `faults/` (planted bugs) |
| `doc/` | cell datasheets and `design_review.rst`; the decap fragments of the datasheets come from `make decap` and the TDC line's from `make tdcline`, neither run by CI |
| `reports/` | `ci_times.md` and its generator, the supply figures of each characterised corner, and `tdc_line.csv`, the TDC line beside lines of kit cells (`make tdcline`, not run by CI) |

`make commit-views` copies the built LEF, Liberty, supply figures and Verilog
models over the committed ones. Sign-off compares each pair on every run.
