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

# BUDGET TABLE
set budget_rows {
    {layouts, LEF, extraction of all cells} 4
    {characterisation at two corners} 12
    {routed block} 5
    {own tests and benches} 4
    {signoff run of the library, with faults} 20
    {signoff run of the ring oscillators} 5
}

proc table_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^\| ([^|]+) \| (\d+) \| [^|]+ \|$} $line all name budget]} {
            lappend rows $name $budget
        }
    }
    return $rows
}

test ci-times-7 {every step of the budget is a row with its budget, in order, before any has run} -body {
    set text [times_run {}]
    list [expr {[table_rows $text] eq [lrange $budget_rows 0 end] ? "ok" : [table_rows $text]}] [regexp -all {not run yet} $text]
} -result {ok 6}

test ci-times-8 {every step that the Makefile times has its own row} -body {
    set handle [open [file join $root Makefile]]
    set steps [lsort -unique [lmap {all step} [regexp -all -inline {\$\(call TIMED,[^\n]*,(\w+)\)} [read $handle]] {set step}]]
    close $handle
    set times {}
    set minutes 0
    foreach step $steps {
        lappend times $step [expr {[incr minutes] * 60000}]
    }
    set text [times_run $times]
    set found {}
    for {set minute 1} {$minute <= $minutes} {incr minute} {
        lappend found [regexp -all "\\| $minute.00 \\(" $text]
    }
    list [llength $steps] [lsort -unique $found]
} -result {4 1}

test ci-times-9 {a time of a step with no row fails and writes nothing} -body {
    times_run {views 1000 layout 2000}
} -match glob -result {error {*layout.ms is the time of step 'layout', which has no row*} 0 0}

cleanupTests
