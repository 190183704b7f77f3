package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char corners.tcl]
source [file join $root char spice.tcl]
corners::load [file join $root signoff vultar.limits.toml]
set scratch [file join $root build tests benches]
file mkdir $scratch

# The kit's .spiceinit reads PDK_ROOT from the environment of ngspice
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set kit [spice::kit]

set quiescent_figures {iq_low_ua iq_high_ua}
set swing_figures {q2_end q1_end q2_bottom_v q1_top_v q1_ic_peak q2_ic_peak q1_ic_ma q2_ic_ma
    q1_vce_max_v q2_vce_max_v q1_veb_rev_v q2_veb_rev_v}
set edge_figures {q1_vce_max_v q2_vce_max_v q1_veb_rev_v q2_veb_rev_v}
set held_figures {q1_held_ma q2_held_ma q1_base_v q1_vbe_v q2_base_v q2_vbe_v}
set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

# RUNNER

# Runs one bench deck on the given netlists and returns the ngspice log
proc bench_log {name deck netlists params {models {}}} {
    global root scratch
    set text "* $name\n"
    foreach {param value} $params {
        append text ".param $param = $value\n"
    }
    append text $models
    append text ".control\nset num_threads=1\n.endc\n"
    foreach netlist $netlists {
        append text ".include [file join $root $netlist]\n"
    }
    append text ".include [file join $root benches $deck]\n.end\n"
    set folder [spice::prepare [file join $scratch $name] $text]
    if {[catch {spice::run $folder} log]} {
        error "bench $name failed: $log"
    }
    return $log
}

# Expected figures of a log as a dict; a figure missing or not a number is an error
proc bench_figures {name log expected} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S*)} $line all figure value]} {
            continue
        }
        set figure [string tolower $figure]
        if {$figure ni $expected} {
            continue
        }
        if {![regexp $::number_pattern $value]} {
            error "bench $name: figure $figure is unreadable: [string trim $line]"
        }
        dict set figures $figure $value
    }
    foreach figure $expected {
        if {![dict exists $figures $figure]} {
            error "bench $name: figure $figure is missing"
        }
    }
    return $figures
}

proc run_bench {name deck netlists params expected {models {}}} {
    return [bench_figures $name [bench_log $name $deck $netlists $params $models] $expected]
}

# HELPERS

proc stub {name body} {
    global root
    set path [file join $root build tests benches $name.sp]
    set handle [open $path w]
    puts $handle ".subckt vultar_binv_1 A Y VDD VSS\n$body\nRY Y VSS 1meg\n.ends"
    close $handle
    return [file join build tests benches $name.sp]
}

# ok, or the figure with the value it should have had
proc near {figures figure expected tolerance} {
    set value [dict get $figures $figure]
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$figure = $value, not $expected"
}

# Reads a log as it is, then without its last figure, then with that figure
# unreadable in three ways; 1 where the read failed, and the message for the
# missing figure
proc garbled {name log figures} {
    set figure [lindex $figures end]
    set results [list [catch {bench_figures $name $log $figures}]]
    regsub -line "^$figure\\s*=.*\$" $log {} missing
    lappend results [catch {bench_figures $name $missing $figures} message] $message
    foreach value {nan 1.2.3 {}} {
        regsub -line "^($figure\\s*=\\s*)\\S*" $log "\\1$value" unreadable
        lappend results [catch {bench_figures $name $unreadable $figures}]
    }
    return $results
}

proc swing_stub {name} {
    return [run_bench $name binv_swing.sp {tests/cases/swing_stub.sp} {vdd 1.2} $::swing_figures]
}

set tt_models [corners::models typ_1p20V_25C $kit]

# QUIESCENT BENCH
test quiescent-1 {each input state is read into its own figure} -body {
    set netlist [stub low_small {Bload VDD VSS I = v(A) > 0.66 ? 2u : 0.5u}]
    set figures [run_bench quiescent_1 quiescent.sp [list $netlist] {vdd 1.32} $quiescent_figures]
    list [expr {abs([dict get $figures iq_low_ua] - 0.5) < 1e-3}] [expr {abs([dict get $figures iq_high_ua] - 2.0) < 1e-3}]
} -result {1 1}

test quiescent-2 {the states are not swapped when the larger current is at A low} -body {
    set netlist [stub low_large {Bload VDD VSS I = v(A) > 0.66 ? 0.5u : 2u}]
    set figures [run_bench quiescent_2 quiescent.sp [list $netlist] {vdd 1.32} $quiescent_figures]
    list [expr {[dict get $figures iq_low_ua] > 1.99}] [expr {[dict get $figures iq_high_ua] < 0.51}]
} -result {1 1}

test quiescent-3 {a current just past 1 uA is reported above the limit} -body {
    set netlist [stub past_limit {Rload VDD VSS 1.306931meg}]
    set figures [run_bench quiescent_3 quiescent.sp [list $netlist] {vdd 1.32} $quiescent_figures]
    set value [dict get $figures iq_low_ua]
    expr {$value > 1.0 && $value < 1.02}
} -result 1

test quiescent-4 {a cell netlist with the wrong ports fails} -body {
    set path [file join $root build tests benches wrong_ports.sp]
    set handle [open $path w]
    puts $handle ".subckt vultar_binv_1 A Y VDD\nRload VDD A 1meg\n.ends"
    close $handle
    run_bench quiescent_4 quiescent.sp [list build/tests/benches/wrong_ports.sp] {vdd 1.32} $quiescent_figures
} -returnCodes error -match glob -result {bench quiescent_4 failed*}

# SWING BENCH
# Q1 stops carrying 10 uA when VDD - Y falls to VBE at 10 uA. The process
# specification gives 3.8 uA at VBE = 0.7 V (section 3.1), so
# VBE(10 uA) = 0.7 + 0.0257 ln(10 / 3.8) = 0.725 V and Y = 1.2 - 0.725 = 0.475 V.
test swing-1 {Q1's top of conduction agrees with VDD less VBE at 10 uA} -body {
    set figures [run_bench swing_1 binv_swing.sp {cells/vultar_binv_1/vultar_binv_1.spice} {vdd 1.2} $swing_figures $tt_models]
    expr {abs([dict get $figures q1_top_v] - 0.475) < 0.03}
} -result 1

test swing-2 {the largest VCE of each device is VDD within 5%} -body {
    set figures [run_bench swing_2 binv_swing.sp {cells/vultar_binv_1/vultar_binv_1.spice} {vdd 1.2} $swing_figures $tt_models]
    list [expr {abs([dict get $figures q1_vce_max_v] / 1.2 - 1) < 0.05}] \
        [expr {abs([dict get $figures q2_vce_max_v] / 1.2 - 1) < 0.05}]
} -result {1 1}

test swing-3 {a cell without Q1 fails} -body {
    set path [file join $root build tests benches no_q1.sp]
    set handle [open [file join $root cells vultar_binv_1 vultar_binv_1.spice]]
    set text [read $handle]
    close $handle
    regsub -line {^XQ1 .*$} $text {} text
    set handle [open $path w]
    puts $handle $text
    close $handle
    run_bench swing_3 binv_swing.sp {build/tests/benches/no_q1.sp} {vdd 1.2} $swing_figures $tt_models
} -returnCodes error -match glob -result {bench swing_3 failed*}

# SWING FIGURES ON THE STUB CELL
# The stub in tests/cases/swing_stub.sp sets Y, B1, E1, B2 and E2 by voltage sources and
# the emitter currents of Q1 and Q2 by current sources, with BF = 1e6, so IC is the forced current.

# IE2 falls through 10 uA twice before 3 ns, at 1.55 ns (Y = 0.3 V) and last at
# 2.45 ns, midway from 20 uA at 2.4 ns to 0 at 2.5 ns, where Y holds 0.05 V.
test measure-1 {Q2's end of conduction is its last fall through 10 uA on the falling edge} -body {
    set figures [swing_stub measure_1]
    list [near $figures q2_end 2.45e-9 5e-12] [near $figures q2_bottom_v 0.05 1e-3]
} -result {ok ok}

# IE1 falls through 10 uA at 1.9 ns, then after 3 ns at 3.65 ns (Y = 0.9 V) and
# last at 4.55 ns, midway from 20 uA at 4.5 ns to 0 at 4.6 ns, where Y holds 1.05 V.
test measure-2 {Q1's end of conduction is its last fall through 10 uA on the rising edge} -body {
    set figures [swing_stub measure_2]
    list [near $figures q1_end 4.55e-9 5e-12] [near $figures q1_top_v 1.05 1e-3]
} -result {ok ok}

# IE1 peaks at 0.5 mA before 3 ns and 2 mA after, IE2 at 3 mA before 3 ns and 0.2 mA after.
test measure-3 {each peak collector current is taken on the edge its own device drives} -body {
    set figures [swing_stub measure_3]
    list [near $figures q1_ic_peak 2e-3 2e-6] [near $figures q1_ic_ma 2.0 2e-3] \
        [near $figures q2_ic_peak 3e-3 3e-6] [near $figures q2_ic_ma 3.0 3e-3]
} -result {ok ok ok ok}

# Y reaches -0.25 V at 1.2 ns with E1 0.1 V above it, so VCE of Q1 peaks at
# 1.2 + 0.25 - 0.1 = 1.35 V. Y reaches 1.3 V at 3.3 ns with E2 at 0.05 V, so VCE
# of Q2 peaks at 1.25 V. Read from Y alone they would be 1.45 V and 1.3 V.
test measure-4 {the largest VCE is VDD less the lowest E1 for Q1 and the highest Y less E2 for Q2} -body {
    set figures [swing_stub measure_4]
    list [near $figures q1_vce_max_v 1.35 1e-3] [near $figures q2_vce_max_v 1.25 1e-3]
} -result {ok ok}

# At 2.7 ns B1 is 0.4 V below Y and E1 0.1 V above it, a reverse VEB of 0.5 V.
# From 3.1 ns to 3.2 ns B1 is 0.97 V above E1, a forward VBE that must not be
# read as reverse.
test measure-5 {the reverse VEB of Q1 is E1 above B1} -body {
    set figures [swing_stub measure_5]
    near $figures q1_veb_rev_v 0.5 1e-3
} -result ok

# B2 is 0.9 V from 1.1 ns to 2.6 ns and -0.3 V at 3.3 ns, where E2 is 0.05 V,
# a reverse VEB of 0.35 V.
test measure-6 {the reverse VEB of Q2 is the largest height of E2 over B2} -body {
    set figures [swing_stub measure_6]
    near $figures q2_veb_rev_v 0.35 1e-3
} -result ok

# OVERSHOOT BENCH
# The stub's waveforms end at 5 ns and hold, so over the longer run of
# binv_edge.sp the largest values are those of measure-4 to measure-6.
test edge-1 {the overshoot bench reads VCE and reverse VEB from the emitter nodes} -body {
    set figures [run_bench edge_1 binv_edge.sp {tests/cases/swing_stub.sp} {vdd 1.2} $edge_figures]
    list [near $figures q1_vce_max_v 1.35 1e-3] [near $figures q2_vce_max_v 1.25 1e-3] \
        [near $figures q1_veb_rev_v 0.5 1e-3] [near $figures q2_veb_rev_v 0.35 1e-3]
} -result {ok ok ok ok}

test edge-2 {a missing or unreadable reverse VEB fails} -body {
    set log [bench_log edge_2 binv_edge.sp {tests/cases/swing_stub.sp} {vdd 1.2}]
    garbled edge_2 $log $edge_figures
} -result {0 1 {bench edge_2: figure q2_veb_rev_v is missing} 1 1 1}

# HELD OUTPUT ON THE STUB CELL
# The stub in tests/cases/held_stub.sp forces each collector current to peak
# at stub_q1 or stub_q2 in its own window, and to twice that in the other
# window. At the end of Q1's window B1 is 1.3 V and E1 0.35 V (VBE 0.95 V),
# and at the end of Q2's window B2 is 1.25 V and E2 0.31 V (VBE 0.94 V).
proc held_stub {name q1 q2} {
    set params [list vdd 1.32 stub_q1 $q1 stub_q2 $q2]
    return [run_bench $name binv_held.sp {tests/cases/held_stub.sp} $params $::held_figures]
}

test held-1 {Q1 just past 3.5 mA and Q2 just under are each read in their own window} -body {
    set figures [held_stub held_1 3.51m 3.49m]
    list [near $figures q1_held_ma 3.51 1e-3] [near $figures q2_held_ma 3.49 1e-3] \
        [expr {[dict get $figures q1_held_ma] > 3.5}] [expr {[dict get $figures q2_held_ma] < 3.5}]
} -result {ok ok 1 1}

test held-2 {Q2 just past 3.5 mA and Q1 just under are each read in their own window} -body {
    set figures [held_stub held_2 3.49m 3.51m]
    list [near $figures q1_held_ma 3.49 1e-3] [near $figures q2_held_ma 3.51 1e-3] \
        [expr {[dict get $figures q1_held_ma] < 3.5}] [expr {[dict get $figures q2_held_ma] > 3.5}]
} -result {ok ok 1 1}

test held-3 {base and VBE of each device are read at the end of its own window} -body {
    set figures [held_stub held_3 1m 1m]
    list [near $figures q1_base_v 1.3 1e-3] [near $figures q1_vbe_v 0.95 1e-3] \
        [near $figures q2_base_v 1.25 1e-3] [near $figures q2_vbe_v 0.94 1e-3]
} -result {ok ok ok ok}

test held-4 {a missing or unreadable held current fails} -body {
    set log [bench_log held_4 binv_held.sp {tests/cases/held_stub.sp} {vdd 1.32 stub_q1 1m stub_q2 1m}]
    list [garbled held_4 $log {q2_held_ma q1_held_ma}] [garbled held_4 $log {q1_held_ma q2_held_ma}]
} -result {{0 1 {bench held_4: figure q1_held_ma is missing} 1 1 1} {0 1 {bench held_4: figure q2_held_ma is missing} 1 1 1}}

# HELD OUTPUT, HAND CALCULATION
# With Y held, the whole emitter current flows in RE to a node at 0 V (Y for
# Q1, VSS for Q2), so IC = (VB - VBE) / RE, less a base current of under 1%.
# RE is the kit's rppd formula, rsh l / (w + 0.006 um) + 2 x 35e-6 ohm m / w,
# with rsh_rppd of res_bcs: 234 x 0.5 / 1.806 + 70 / 1.8 = 103.7 ohm. It
# leaves out the model's tc1 and tc2 of the sheet and tc1rc of the ends, which
# raise the model's value to 105.3 ohm at -40 C.
proc sheet_resistance {kit section} {
    set path [file join $kit libs.tech ngspice models cornerRES.lib]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".lib" && [llength $words] == 2} {
            set inside [expr {[lindex $words 1] eq $section}]
        } elseif {$inside && [regexp {^\.param\s+rsh_rppd\s*=\s*(\S+)} [join $words] all value]} {
            return $value
        }
    }
    error "no rsh_rppd in section $section of $path"
}

proc rppd_ohm {rsh width length} {
    return [expr {$rsh * $length / ($width + 0.006e-6) + 2 * 35e-6 / $width}]
}

# 1 where the held current of the device is within 15% of the hand value
proc held_agrees {figures device resistance} {
    set hand [expr {1e3 * ([dict get $figures ${device}_base_v] - [dict get $figures ${device}_vbe_v]) / $resistance}]
    return [expr {abs([dict get $figures ${device}_held_ma] / $hand - 1) <= 0.15}]
}

set held_schematic {}
proc held_schematic {} {
    global held_schematic kit
    if {$held_schematic eq ""} {
        set corner fast_1p32V_m40C
        set held_schematic [run_bench held_schematic binv_held.sp {cells/vultar_binv_1/vultar_binv_1.spice} \
            [list vdd [corners::get $corner vdd]] $::held_figures [corners::models $corner $kit]]
    }
    return $held_schematic
}

set emitter_resistance [rppd_ohm [sheet_resistance $kit res_bcs] 1.8e-6 0.5e-6]

test held-5 {each held current agrees with (VB - VBE) / RE within 15% at the fast corner} -body {
    set figures [held_schematic]
    list [held_agrees $figures q1 $emitter_resistance] [held_agrees $figures q2 $emitter_resistance]
} -result {1 1}

test held-6 {the hand calculation fails with RE doubled or halved} -body {
    set figures [held_schematic]
    lmap resistance [list [expr {2 * $emitter_resistance}] [expr {$emitter_resistance / 2}]] {
        list [held_agrees $figures q1 $resistance] [held_agrees $figures q2 $resistance]
    }
} -result {{0 0} {0 0}}

# MAX_CAPACITANCE SCRIPT
# Exit code, standard output and standard error of benches/max_capacitance.tcl
# on a result in tests/cases
proc max_capacitance_run {result {netlist cells/vultar_binv_1/vultar_binv_1.spice}} {
    global root scratch
    set messages [file join $scratch max_capacitance.stderr]
    set command [list [info nameofexecutable] [file join $root benches max_capacitance.tcl] \
        -result [file join $root tests cases $result] -netlist [file join $root $netlist] vultar_binv_1]
    set channel [open |[concat $command [list 2> $messages]]]
    set output [read $channel]
    set code 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set handle [open $messages]
    set errors [read $handle]
    close $handle
    return [list $code $output $errors]
}

test max-capacitance-1 {a good result prints its max_capacitance alone} -body {
    max_capacitance_run max_capacitance_good.result
} -result {0 {max_capacitance_pf = 1.6
} {}}

test max-capacitance-2 {a missing result fails with one line and prints no figure} -body {
    lassign [max_capacitance_run max_capacitance_none.result] code output errors
    list $code $output [regsub {^max_capacitance: \S*/} $errors {}]
} -result {1 {} {max_capacitance_none.result is missing
}}

test max-capacitance-3 {a garbled max_capacitance fails with one line and prints no figure} -body {
    lassign [max_capacitance_run max_capacitance_garbled.result] code output errors
    list $code $output [regsub {^max_capacitance: \S*/} $errors {}]
} -result {1 {} {max_capacitance_garbled.result: max_capacitance is '1.6.2', not a load in pF
}}

test max-capacitance-4 {a result of other npn13G2 than the netlist's fails} -body {
    lassign [max_capacitance_run max_capacitance_nx.result] code output errors
    list $code $output [string match "max_capacitance: *characterised with npn13G2 of Nx {1 2}, but * has {1 1}\n" $errors]
} -result {1 {} 1}

test max-capacitance-5 {a netlist without the cell fails} -body {
    lassign [max_capacitance_run max_capacitance_good.result tests/cases/tdcdly_stub.sp] code output errors
    list $code $output [string match "max_capacitance: *tdcdly_stub.sp has no .subckt vultar_binv_1\n" $errors]
} -result {1 {} 1}

# RUNNER CHECKS
test runner-1 {a figure missing from the log fails the run} -body {
    set log [bench_log runner_1 binv_swing.sp {tests/cases/swing_stub.sp} {vdd 1.2}]
    regsub -line {^q2_ic_ma = .*$} $log {} log
    bench_figures runner_1 $log $swing_figures
} -returnCodes error -result {bench runner_1: figure q2_ic_ma is missing}

test runner-2 {a figure that is not a number fails the run} -body {
    set log [bench_log runner_2 binv_swing.sp {tests/cases/swing_stub.sp} {vdd 1.2}]
    set messages {}
    foreach value {nan 3.0.1 {}} {
        regsub -line {^(q2_ic_ma = ).*$} $log "\\1$value" garbled
        catch {bench_figures runner_2 $garbled $swing_figures} message
        lappend messages $message
    }
    set messages
} -result {{bench runner_2: figure q2_ic_ma is unreadable: q2_ic_ma = nan} {bench runner_2: figure q2_ic_ma is unreadable: q2_ic_ma = 3.0.1} {bench runner_2: figure q2_ic_ma is unreadable: q2_ic_ma =}}

# TIMING CELL STUBS
# The stubs in tests/cases read every value from a .param, so each run gives
# them all: the defaults below, with the test's own values merged over them.

set tdc_stub {stub_cin 2f stub_cy 2f stub_cd 3f stub_rise_r 10k stub_fall_r 10k stub_iq_low 0 stub_iq_high 0}
set dco_stub {stub_cin 1f stub_cy 2f stub_r 10k stub_step_r 2k stub_bump_code -1
    stub_bump_rise_r 0 stub_bump_fall_r 0 stub_iq_unit 0 stub_iq_hot 0 stub_hot_state -1}
set pfd_stub {stub_reset_r 200k stub_reset_c 3f stub_up_top 1 stub_dn_top 1
    stub_up_rise_r 100 stub_up_fall_r 100 stub_dn_rise_r 100 stub_dn_fall_r 100
    stub_iq_unit 0 stub_iq_hot 0 stub_hot_state -1}

set tdc_quiescent_figures {iq_low_ua iq_high_ua iq_worst_ua}
set tdc_edges_figures {rise_ps fall_ps mismatch_pct}
set dco_codes {000 001 010 011 100 101 110 111}
set dco_states {}
foreach level {0 1} {
    foreach code $dco_codes {
        lappend dco_states a${level}_d$code
    }
}
set dco_quiescent_figures [concat [lmap state $dco_states {string cat iq_ $state _ua}] iq_worst_ua]
set dco_codes_figures [concat [lmap code $dco_codes {string cat rise_d $code _ps}] \
    [lmap code $dco_codes {string cat fall_d $code _ps}] least_step_ps range_ps]
set pfd_states {idle_11 idle_01 up_11 up_01 up_00 up_10 idle_10 dn_11 dn_10 dn_00 dn_01 idle_00}
set pfd_quiescent_figures [concat [lmap state $pfd_states {string cat iq_ $state _ua}] iq_worst_ua]
set pfd_dead_zone_figures {up_level_pct dn_level_pct dead_zone_ps reset_ps lead_gain lag_gain}

# Netlist of breakpoints every 0.125 ps through a window of `length` at each
# of `starts`. A stub switches at its threshold only at the next time step of
# the bench's own .tran, up to 1 ps late, so the runs that are held to a part
# of a ps add these where the cell under test switches.
proc fine_steps {name length starts} {
    global root
    set text ""
    set pulses [expr {round($length / 500e-15)}]
    set index 0
    foreach start $starts {
        incr index
        append text "VFINE$index FINE$index 0 PULSE(0 1 $start 125f 125f 125f 500f $pulses)\n"
        append text "RFINE$index FINE$index 0 1meg\n"
    }
    set path [file join build tests benches $name.sp]
    set handle [open [file join $root $path] w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# In tdc_edges.sp the input is at half VDD at 1.025 ns and 3.075 ns, and the
# two stubs ahead of A take 24 to 51 ps each
proc tdc_edges_run {name values} {
    set netlists [list tests/cases/tdcdly_stub.sp tests/cases/dfrbp_stub.sp \
        [fine_steps ${name}_steps 80e-12 {1.06e-9 3.11e-9}]]
    return [run_bench $name tdc_edges.sp $netlists [dict merge {vdd 1.2} $::tdc_stub $values] $::tdc_edges_figures]
}

proc tdc_quiescent_run {name values} {
    set params [dict merge {vdd 1.32} $::tdc_stub $values]
    return [run_bench $name quiescent_tdcdly.sp {tests/cases/tdcdly_stub.sp} $params $::tdc_quiescent_figures]
}

# In dco_codes.sp the input is at half VDD at 1.025 ns and 3.075 ns into each
# 4 ns slot, and the stub's driver takes 20 to 50 ps
proc dco_codes_run {name values} {
    set starts {}
    for {set slot 0} {$slot < 8} {incr slot} {
        lappend starts [expr {($slot * 4 + 1.03) * 1e-9}] [expr {($slot * 4 + 3.08) * 1e-9}]
    }
    set netlists [list tests/cases/dcodly_stub.sp [fine_steps ${name}_steps 60e-12 $starts]]
    return [run_bench $name dco_codes.sp $netlists [dict merge {vdd 1.2} $::dco_stub $values] $::dco_codes_figures]
}

proc dco_quiescent_run {name values} {
    set params [dict merge {vdd 1.32} $::dco_stub $values]
    return [run_bench $name quiescent_dcodly.sp {tests/cases/dcodly_stub.sp} $params $::dco_quiescent_figures]
}

# In pfd_dead_zone.sp the measured edges start at 10, 15 and 20 ns, and the
# stub's outputs fall from 416 ps later
proc pfd_dead_zone_run {name values} {
    set starts {}
    foreach edge {10e-9 15e-9 20e-9} {
        lappend starts $edge [expr {$edge + 100e-12}] [expr {$edge + 400e-12}]
    }
    set netlists [list tests/cases/pfd_stub.sp [fine_steps ${name}_steps 100e-12 $starts]]
    return [run_bench $name pfd_dead_zone.sp $netlists [dict merge {vdd 1.2} $::pfd_stub $values] $::pfd_dead_zone_figures]
}

proc pfd_quiescent_run {name values} {
    set params [dict merge {vdd 1.32} $::pfd_stub $values]
    return [run_bench $name quiescent_pfd.sp {tests/cases/pfd_stub.sp} $params $::pfd_quiescent_figures]
}

# The figure whose value is largest, and whether iq_worst_ua holds that value
proc worst_state {figures} {
    set worst ""
    dict for {figure value} $figures {
        if {$figure ne "iq_worst_ua" && ($worst eq "" || $value > [dict get $figures $worst])} {
            set worst $figure
        }
    }
    return [list $worst [expr {[dict get $figures $worst] == [dict get $figures iq_worst_ua]}]]
}

# TDC ELEMENT, QUIESCENT CURRENT
test tdc-quiescent-1 {the worst state is A low, the first one read} -body {
    set figures [tdc_quiescent_run tdc_quiescent_1 {stub_iq_low 0.9u stub_iq_high 0.3u}]
    list [near $figures iq_low_ua 0.9 1e-3] [near $figures iq_high_ua 0.3 1e-3] [worst_state $figures]
} -result {ok ok {iq_low_ua 1}}

test tdc-quiescent-2 {the worst state is A high, the last one read} -body {
    set figures [tdc_quiescent_run tdc_quiescent_2 {stub_iq_low 0.3u stub_iq_high 0.9u}]
    list [near $figures iq_low_ua 0.3 1e-3] [near $figures iq_high_ua 0.9 1e-3] [worst_state $figures]
} -result {ok ok {iq_high_ua 1}}

test tdc-quiescent-3 {a current just past 1 uA is reported above the limit} -body {
    set figures [tdc_quiescent_run tdc_quiescent_3 {stub_iq_low 0.2u stub_iq_high 1.01u}]
    set value [dict get $figures iq_worst_ua]
    expr {$value > 1.0 && $value < 1.02}
} -result 1

test tdc-quiescent-4 {a missing or unreadable worst current fails} -body {
    set params [dict merge {vdd 1.32} $tdc_stub {stub_iq_low 0.2u stub_iq_high 0.3u}]
    set log [bench_log tdc_quiescent_4 quiescent_tdcdly.sp {tests/cases/tdcdly_stub.sp} $params]
    garbled tdc_quiescent_4 $log $tdc_quiescent_figures
} -result {0 1 {bench tdc_quiescent_4: figure iq_worst_ua is missing} 1 1 1}

# TDC ELEMENT, EDGES
# Y is loaded by its own 2 fF, the next input's 2 fF and the sampler's 3 fF,
# so C = 7 fF. Rising, ln(2) x 10 kohm x 7 fF = 48.52 ps, falling, ln(2) x
# 5 kohm x 7 fF = 24.26 ps, and the mismatch is 200 x 24.26 / 72.78 =
# 66.67%. Without the sampler the rise gives 27.73 ps, without the next
# element 34.66 ps, and swapped edges give 24.26 ps.
test tdc-edges-1 {rise and fall agree with ln(2) R C over the next element and the sampler} -body {
    set figures [tdc_edges_run tdc_edges_1 {stub_rise_r 10k stub_fall_r 5k}]
    list [near $figures rise_ps 48.52 0.1] [near $figures fall_ps 24.26 0.1] [near $figures mismatch_pct 66.67 0.2]
} -result {ok ok ok}

# 200 x (10.52335 - 10) / 20.52335 = 5.10%, with either edge the slower
test tdc-edges-2 {a mismatch just past 5% is reported above the limit, rise slower} -body {
    set figures [tdc_edges_run tdc_edges_2 {stub_rise_r 10.52335k stub_fall_r 10k}]
    set value [dict get $figures mismatch_pct]
    expr {$value > 5.0 && $value < 5.2}
} -result 1

test tdc-edges-3 {a mismatch just past 5% is reported above the limit, fall slower} -body {
    set figures [tdc_edges_run tdc_edges_3 {stub_rise_r 10k stub_fall_r 10.52335k}]
    set value [dict get $figures mismatch_pct]
    expr {$value > 5.0 && $value < 5.2}
} -result 1

test tdc-edges-4 {outputs that never switch fail the run} -body {
    tdc_edges_run tdc_edges_4 {stub_rise_r 1e15 stub_fall_r 1e15}
} -returnCodes error -match glob -result {bench tdc_edges_4 failed*}

test tdc-edges-5 {a missing or unreadable mismatch fails} -body {
    set log [bench_log tdc_edges_5 tdc_edges.sp {tests/cases/tdcdly_stub.sp tests/cases/dfrbp_stub.sp} \
        [dict merge {vdd 1.2} $tdc_stub]]
    garbled tdc_edges_5 $log $tdc_edges_figures
} -result {0 1 {bench tdc_edges_5: figure mismatch_pct is missing} 1 1 1}

# DCO STAGE, QUIESCENT CURRENT
# The stub draws one unit more in each state, counted as 8 x A + D2 D1 D0, so
# every state has its own current and A high with code 111 is the last read.
test dco-quiescent-1 {each of the 16 states is read into its own figure} -body {
    set figures [dco_quiescent_run dco_quiescent_1 {stub_iq_unit 0.01u}]
    set wrong {}
    set units 1
    foreach state $dco_states {
        set check [near $figures iq_${state}_ua [expr {0.01 * $units}] 1e-4]
        if {$check ne "ok"} {
            lappend wrong $check
        }
        incr units
    }
    list $wrong [worst_state $figures]
} -result {{} {iq_a1_d111_ua 1}}

test dco-quiescent-2 {the worst state is the first one read} -body {
    set figures [dco_quiescent_run dco_quiescent_2 {stub_iq_unit 0.01u stub_iq_hot 0.5u stub_hot_state 0}]
    list [worst_state $figures] [near $figures iq_worst_ua 0.51 1e-3]
} -result {{iq_a0_d000_ua 1} ok}

test dco-quiescent-3 {a current just past 1 uA is reported above the limit} -body {
    set figures [dco_quiescent_run dco_quiescent_3 {stub_iq_unit 1n stub_iq_hot 1u stub_hot_state 5}]
    set value [dict get $figures iq_worst_ua]
    list [expr {$value > 1.0 && $value < 1.02}] [worst_state $figures]
} -result {1 {iq_a0_d101_ua 1}}

test dco-quiescent-4 {a missing or unreadable worst current fails} -body {
    set log [bench_log dco_quiescent_4 quiescent_dcodly.sp {tests/cases/dcodly_stub.sp} [dict merge {vdd 1.32} $dco_stub]]
    garbled dco_quiescent_4 $log $dco_quiescent_figures
} -result {0 1 {bench dco_quiescent_4: figure iq_worst_ua is missing} 1 1 1}

# DCO STAGE, CODES
# Y carries its own 2 fF and one input of 1 fF, so C = 3 fF, and R = 10 kohm
# + 2 kohm for each unit of the code. Each delay is ln(2) R C: 20.79 ps at
# 000, 41.59 ps at 101, and a step of ln(2) x 2 kohm x 3 fF = 4.159 ps, so
# the range is 7 x 4.159 = 29.11 ps. A second load gives steps of 5.545 ps.
test dco-codes-1 {delays, step and range agree with ln(2) R C} -body {
    set figures [dco_codes_run dco_codes_1 {}]
    list [near $figures rise_d000_ps 20.79 0.1] [near $figures fall_d101_ps 41.59 0.1] \
        [near $figures least_step_ps 4.159 0.05] [near $figures range_ps 29.11 0.1]
} -result {ok ok ok ok}

# 48.09 ohm more than a step at code 011 makes the rise at 100 faster by
# ln(2) x 48.09 ohm x 3 fF = 0.1 ps
test dco-codes-2 {a delay that falls by 0.1 ps at one step gives a negative least step} -body {
    set figures [dco_codes_run dco_codes_2 {stub_bump_code 3 stub_bump_rise_r 2048.09}]
    set value [dict get $figures least_step_ps]
    expr {$value < 0 && $value > -0.2}
} -result 1

# 1 kohm more on the fall at 000 halves the step from 000 to 001 on that edge
# to 2.079 ps and leaves a fall range of 29.11 - 2.08 = 27.03 ps
test dco-codes-3 {the least step at the lowest code, falling edge, is found} -body {
    set figures [dco_codes_run dco_codes_3 {stub_bump_code 0 stub_bump_fall_r 1k}]
    list [near $figures least_step_ps 2.079 0.05] [near $figures range_ps 27.03 0.1] \
        [near $figures rise_d000_ps 20.79 0.1]
} -result {ok ok ok}

# 1 kohm less on the rise at 111 halves the step from 110 to 111 on that edge
test dco-codes-4 {the least step at the highest code, rising edge, is found} -body {
    set figures [dco_codes_run dco_codes_4 {stub_bump_code 7 stub_bump_rise_r -1k}]
    list [near $figures least_step_ps 2.079 0.05] [near $figures range_ps 27.03 0.1] \
        [near $figures fall_d111_ps 49.91 0.1]
} -result {ok ok ok}

test dco-codes-5 {outputs that never switch fail the run} -body {
    dco_codes_run dco_codes_5 {stub_r 1e15}
} -returnCodes error -match glob -result {bench dco_codes_5 failed*}

test dco-codes-6 {a missing or unreadable range fails} -body {
    set log [bench_log dco_codes_6 dco_codes.sp {tests/cases/dcodly_stub.sp} [dict merge {vdd 1.2} $dco_stub]]
    garbled dco_codes_6 $log $dco_codes_figures
} -result {0 1 {bench dco_codes_6: figure range_ps is missing} 1 1 1}

# PFD, QUIESCENT CURRENT
# The stub draws one unit, and one more for each weight that is high: REF 1,
# FB 2, UP 4 and DN 8. DN high with both inputs high draws most, 12 units.
test pfd-quiescent-1 {each output state and input pair is read into its own figure} -body {
    set figures [pfd_quiescent_run pfd_quiescent_1 {stub_iq_unit 0.01u}]
    set weights {idle 0 up 4 dn 8}
    set wrong {}
    foreach state $pfd_states {
        lassign [split $state _] outputs inputs
        set units [expr {1 + [dict get $weights $outputs] + [string index $inputs 0] + 2 * [string index $inputs 1]}]
        set check [near $figures iq_${state}_ua [expr {0.01 * $units}] 1e-4]
        if {$check ne "ok"} {
            lappend wrong $check
        }
    }
    list $wrong [worst_state $figures]
} -result {{} {iq_dn_11_ua 1}}

test pfd-quiescent-2 {the worst state is the first one read, idle with both inputs high} -body {
    set figures [pfd_quiescent_run pfd_quiescent_2 {stub_iq_unit 0.01u stub_iq_hot 0.5u stub_hot_state 3}]
    list [worst_state $figures] [near $figures iq_worst_ua 0.54 1e-3]
} -result {{iq_idle_11_ua 1} ok}

test pfd-quiescent-3 {the worst state is the last one read, idle with both inputs low} -body {
    set figures [pfd_quiescent_run pfd_quiescent_3 {stub_iq_unit 0.01u stub_iq_hot 0.5u stub_hot_state 0}]
    list [worst_state $figures] [near $figures iq_worst_ua 0.51 1e-3]
} -result {{iq_idle_00_ua 1} ok}

test pfd-quiescent-4 {a current just past 1 uA is reported above the limit} -body {
    set figures [pfd_quiescent_run pfd_quiescent_4 {stub_iq_unit 1n stub_iq_hot 1u stub_hot_state 6}]
    set value [dict get $figures iq_worst_ua]
    list [expr {$value > 1.0 && $value < 1.02}] [worst_state $figures]
} -result {1 {iq_up_01_ua 1}}

test pfd-quiescent-5 {a missing or unreadable worst current fails} -body {
    set log [bench_log pfd_quiescent_5 quiescent_pfd.sp {tests/cases/pfd_stub.sp} [dict merge {vdd 1.32} $pfd_stub]]
    garbled pfd_quiescent_5 $log $pfd_quiescent_figures
} -result {0 1 {bench pfd_quiescent_5: figure iq_worst_ua is missing} 1 1 1}

# PFD, DEAD ZONE
# The reset falls ln(2) x 200 kohm x 3 fF = 415.9 ps after both outputs are
# set. With 100 ohm on each edge into 300 fF, UP rises to half VDD in ln(2) x
# 30 ps = 20.79 ps, and with 200 ohm it falls in 41.59 ps. The UP pulse is
# 415.9 + 41.59 - 20.79 = 436.7 ps, and the DN pulse 20.79 ps shorter. Half
# the load halves the dead zone, and a swapped edge turns its sign.
test pfd-dead-zone-1 {dead zone and reset agree with ln(2) R C at 300 fF} -body {
    set figures [pfd_dead_zone_run pfd_dead_zone_1 {stub_up_fall_r 200}]
    list [near $figures dead_zone_ps 20.79 0.1] [near $figures reset_ps 436.7 0.5] \
        [near $figures lead_gain [expr {(5 + 20.79) / 5}] 0.02] [near $figures lag_gain [expr {(-5 + 20.79) / -5}] 0.02]
} -result {ok ok ok ok}

# UP falls 2.55 ps early with 12.263 ohm less on its fall (ln(2) x 12.263 ohm
# x 300 fF), so the lead gives (5 - 2.55) / 5 = 0.49 and the lag 1.51
test pfd-dead-zone-2 {a lead gain just under 0.5 is reported below the limit} -body {
    set figures [pfd_dead_zone_run pfd_dead_zone_2 {stub_up_fall_r 87.737}]
    list [near $figures lead_gain 0.49 0.005] [near $figures lag_gain 1.51 0.005]
} -result {ok ok}

test pfd-dead-zone-3 {a lag gain just under 0.5 is reported below the limit} -body {
    set figures [pfd_dead_zone_run pfd_dead_zone_3 {stub_up_fall_r 112.263}]
    list [near $figures lead_gain 1.51 0.005] [near $figures lag_gain 0.49 0.005]
} -result {ok ok}

test pfd-dead-zone-4 {levels just under 90% are reported below the limit, each on its own output} -body {
    set figures [pfd_dead_zone_run pfd_dead_zone_4 {stub_up_top 0.899 stub_dn_top 0.95}]
    list [near $figures up_level_pct 89.9 0.05] [near $figures dn_level_pct 95.0 0.05]
} -result {ok ok}

test pfd-dead-zone-5 {a DN pulse that never reaches half VDD fails the run} -body {
    pfd_dead_zone_run pfd_dead_zone_5 {stub_dn_top 0.3}
} -returnCodes error -match glob -result {bench pfd_dead_zone_5 failed*}

test pfd-dead-zone-6 {a missing or unreadable gain fails} -body {
    set log [bench_log pfd_dead_zone_6 pfd_dead_zone.sp {tests/cases/pfd_stub.sp} [dict merge {vdd 1.2} $pfd_stub]]
    garbled pfd_dead_zone_6 $log $pfd_dead_zone_figures
} -result {0 1 {bench pfd_dead_zone_6: figure lag_gain is missing} 1 1 1}

cleanupTests
