package require tcltest 2.5
namespace import ::tcltest::*

# OpenROAD's pin_access on every pin of every cell at the 7 x 8 track phases,
# in R0 and MX. The first vultar_pfd_1 routed in a block only where it was
# fixed before routing, because FB had no access point on most rows.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests support.tcl]
source [file join $root lef check_pins.tcl]
set check [file join $root lef check_pins.tcl]
set cases [file join $root tests cases]

# Exit code and output of the check, without Tcl's note on the exit code
proc check_pins {lef args} {
    lassign [run_tool [info nameofexecutable] $::check $lef {*}$args] code output
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

proc summary {output} {
    return [message_line $output "pin_access: "]
}

# Misses printed by the check, as {cell pin orient} with a count of phases each
proc named {output} {
    set counts [dict create]
    foreach line [split $output \n] {
        if {[regexp {^pin_access: no access point for (\S+) (\S+) at x (\S+) y (\S+) (R0|MX)$} $line all cell pin x y orient]} {
            dict incr counts "$cell $pin $orient"
        }
    }
    return [lsort -stride 2 -index 0 $counts]
}

set cells [lsort [lmap path [glob -directory [file join $root cells] -type d *] {file tail $path}]]

# LIBRARY

test pin-access-library {every signal pin of every cell has an access point at every phase in both flips} -body {
    set lef [file join $root build lef vultar.lef]
    if {![file exists $lef]} {
        error "$lef is missing; run make views first"
    }
    lassign [check_pins $lef {*}$cells] code output
    list $code [named $output] [lindex [split [string trim $output] \n] end]
} -match glob -result [list 0 {} "pin_access: [llength $cells] cells, * pins, * placements, 0 without an access point, 0 errors"]

# CASES

# case_boxed holds three Metal1 bars with obstructions 0.18 um away on every
# side. A is 0.21 um tall, which a Via1 landing fills exactly; B and C are
# 0.20 um tall, so no Via1 fits on them at any phase.
# One run serves both tests, to save time
proc boxed_run {} {
    if {![info exists ::boxed]} {
        set ::boxed [check_pins [file join $::cases pin_access_boxed.lef] case_boxed]
    }
    return $::boxed
}

test pin-access-boxed {a bar one step under the Via1 landing fails, named at all 56 phases in both flips} -body {
    lassign [boxed_run] code output
    list $code [named $output] [lindex [split [string trim $output] \n] end]
} -result [list 1 {{case_boxed B MX} 56 {case_boxed B R0} 56 {case_boxed C MX} 56 {case_boxed C R0} 56} \
    "pin_access: 1 cells, 3 pins, 336 placements, 224 without an access point, 0 errors"]

test pin-access-boxed-phases {each miss names its own phase} -body {
    lassign [boxed_run] code output
    set phases {}
    foreach line [split $output \n] {
        if {[regexp {^pin_access: no access point for case_boxed B at x (\S+) y (\S+) R0$} $line all x y]} {
            lappend phases "$x $y"
        }
    }
    list [llength [lsort -unique $phases]] [lsort -unique [lmap phase $phases {lindex $phase 0}]] \
        [lsort -unique [lmap phase $phases {lindex $phase 1}]]
} -result {56 {0.000 0.060 0.120 0.180 0.240 0.300 0.360} {0.000 0.060 0.120 0.180 0.240 0.300 0.360 0.420}}

test pin-access-missing-lef {a missing LEF fails} -body {
    check_pins [file join $cases nothing.lef] case_boxed
} -match glob -result {1 {pin_access: error */nothing.lef is missing}}

test pin-access-missing-cell {a cell that the LEF does not hold fails} -body {
    lassign [check_pins [file join $cases pin_access_boxed.lef] case_nothing] code output
    list $code [summary $output]
} -match glob -result {1 {pin_access: error case_nothing: * holds no cell case_nothing}}

test pin-access-garbled {a LEF that OpenROAD cannot read fails} -body {
    lassign [check_pins [file join $cases pin_access_garbled.lef] case_boxed] code output
    list $code [summary $output]
} -match glob -result {1 {pin_access: error case_boxed: *ODB-0292*discarded due to errors}}

test pin-access-timeout {a run that does not finish fails} -body {
    set ::env(PIN_ACCESS_TIMEOUT) 1
    lassign [check_pins [file join $cases pin_access_boxed.lef] case_boxed] code output
    list $code [string match "*did not finish within 1 s*" $output]
} -cleanup {
    unset ::env(PIN_ACCESS_TIMEOUT)
} -result {1 1}

test pin-access-no-openroad {a machine without OpenROAD fails} -body {
    set path $::env(PATH)
    set ::env(PATH) /usr/bin:/bin
    lassign [check_pins [file join $cases pin_access_boxed.lef] case_boxed] code output
    list $code [summary $output]
} -cleanup {
    set ::env(PATH) $path
} -match glob -result {1 {pin_access: error case_boxed: exit status 127 after: *openroad*}}

# READING A RUN

proc read_run {name code cell pin} {
    set channel [open [file join $::cases $name]]
    set pins::output(stub) [read $channel]
    close $channel
    set pins::status(stub) $code
    return [pins::misses_of stub $cell $pin]
}

test pin-access-read-passed {a finished run gives its misses from odb} -body {
    read_run pin_access_passed.out 0 case_boxed A
} -result {ok {{case_boxed A 0.060 0.000 R0}} 2}

test pin-access-read-stopped {a run stopped by DRT-0073 gives its misses from the messages} -body {
    read_run pin_access_stopped.out 2 case_boxed B
} -result {ok {{case_boxed B 0.000 0.000 MX}} 2}

test pin-access-read-no-summary {a finished run without its summary fails} -body {
    read_run pin_access_no_summary.out 0 case_boxed A
} -result {error {case_boxed A: the run gave no summary or a wrong one}}

test pin-access-read-wrong-count {a summary that disagrees with the misses listed fails} -body {
    read_run pin_access_wrong_count.out 0 case_boxed A
} -result {error {case_boxed A: the run gave no summary or a wrong one}}

test pin-access-read-shared {placements that share a unique instance fail} -body {
    read_run pin_access_shared.out 0 case_boxed A
} -result {error {case_boxed A: OpenROAD found 1 unique instances among 2 placements, so a miss could go unnamed}}

test pin-access-read-other-pin {DRT-0073 on a pin that the run did not check fails} -body {
    read_run pin_access_other_pin.out 2 case_boxed B
} -result {error {case_boxed B: DRT-0073 names p0_0_MX/C (case_boxed) in the run of case_boxed B}}

test pin-access-read-unknown {DRT-0073 on an instance that is no placement fails} -body {
    read_run pin_access_unknown.out 2 case_boxed B
} -result {error {case_boxed B: OpenROAD names p9_9_MX, which is no placement}}

test pin-access-read-crashed {a run that stopped with no DRT-0073 fails} -body {
    read_run pin_access_no_summary.out 139 case_boxed A
} -result {error {case_boxed A: exit status 139 after: pin_access: none p1_0_R0}}

cleanupTests
