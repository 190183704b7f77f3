package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests ci_times]

proc times_run {times} {
    global root scratch
    file delete -force $scratch
    file mkdir [file join $scratch times]
    foreach {step ms} $times {
        set handle [open [file join $scratch times $step.ms] w]
        puts $handle $ms
        close $handle
    }
    set out [file join $scratch ci_times.md]
    set status [catch {exec tclsh [file join $root reports ci_times.tcl] [file join $scratch times] $out 2>@1} message]
    if {$status} {
        return [list error $message [file exists $out] [file exists $out.part]]
    }
    set handle [open $out]
    set text [read $handle]
    close $handle
    return $text
}

test ci-times-1 {a step just past its budget is marked over} -body {
    times_run {views 240001}
} -match glob -result {*layouts, LEF, extraction of all cells | 4 | 4.00 (OVER)*}

test ci-times-2 {a step at its budget is within} -body {
    times_run {views 240000}
} -match glob -result {*| 4 | 4.00 (within)*}

test ci-times-3 {a step that did not run is said so} -body {
    times_run {views 1000}
} -match glob -result {*routed block | 5 | not run yet*}

test ci-times-4 {the total adds the measured steps} -body {
    times_run {views 60000 unit 120000}
} -match glob -result {*Total of the measured steps: 3.00 min.*}

test ci-times-5 {a garbled time fails and writes nothing} -body {
    times_run {unit 12.5s}
} -match glob -result {error *not a time in ms* 0 0}

test ci-times-6 {missing arguments fail} -body {
    catch {exec tclsh [file join $root reports ci_times.tcl] 2>@1} message
    set message
} -match glob -result {*usage*}

cleanupTests
