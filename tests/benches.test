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
# The stub in tests/cases/swing_stub.sp sets Y, B1 and B2 by voltage sources and the
# emitter currents of Q1 and Q2 by current sources, with BF = 1e6, so IC is the forced current.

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

# Y reaches -0.25 V at 1.2 ns, so VCE of Q1 peaks at 1.2 + 0.25 = 1.45 V, and
# 1.3 V at 3.3 ns, which is the peak VCE of Q2.
test measure-4 {the largest VCE is VDD less the lowest Y for Q1 and the highest Y for Q2} -body {
    set figures [swing_stub measure_4]
    list [near $figures q1_vce_max_v 1.45 1e-3] [near $figures q2_vce_max_v 1.3 1e-3]
} -result {ok ok}

# B1 - Y is -0.4 V at 2.7 ns, a reverse VEB of 0.4 V, and +0.97 V from 3.1 ns to
# 3.2 ns, a forward VBE that must not be read as reverse.
test measure-5 {the reverse VEB of Q1 is Y above B1} -body {
    set figures [swing_stub measure_5]
    near $figures q1_veb_rev_v 0.4 1e-3
} -result ok

# B2 is 0.9 V from 1.1 ns to 2.6 ns and -0.3 V at 3.3 ns, a reverse VEB of 0.3 V.
test measure-6 {the reverse VEB of Q2 is the largest depth of B2 below VSS} -body {
    set figures [swing_stub measure_6]
    near $figures q2_veb_rev_v 0.3 1e-3
} -result ok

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

cleanupTests
