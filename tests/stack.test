package require tcltest 2.5
namespace import ::tcltest::*

# The kit's DRC deck on every cell stacked on itself. Sign-off's abutment
# check passed a vultar_binv_1 whose Via1 sat 0.015 um from its lower edge,
# which two cells mirrored about their shared VSS rail break (V1.b, M2.b).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests support.tcl]
set scratch [file join $root build tests stack]
file delete -force $scratch
file mkdir $scratch

# Rules that the stacks break, as {rule count}, or an error
proc stack_drc {folder args} {
    lassign [run_tool $::python [file join $::root tests stack.py] $folder {*}$args] code output
    if {$code} {
        error [message_line $output stack.py:]
    }
    set broken {}
    set summary 0
    foreach line [split $output \n] {
        if {[regexp {^violation (\S+) (\d+)$} $line all rule count]} {
            lappend broken [list $rule $count]
        } elseif {[regexp {^rules broken: (\d+)$} $line all total]} {
            set summary 1
        }
    }
    if {!$summary || $total != [llength $broken]} {
        error "stack.py gave no summary or a wrong one:\n$output"
    }
    return $broken
}

set cells [lsort [lmap path [glob -directory [file join $root cells] -type d *] {file tail $path}]]

test stack-library {every cell stacked on itself in three flips is clean in the kit's DRC} -body {
    set paths {}
    foreach cell $cells {
        set path [file join $root build gds $cell.gds]
        if {![file exists $path]} {
            error "$path is missing; run make views first"
        }
        lappend paths $path
    }
    stack_drc [file join $scratch library] {*}$paths
} -result {}

test stack-missing {a missing cell GDS fails} -body {
    stack_drc [file join $scratch missing] [file join $scratch nothing.gds]
} -returnCodes error -match glob -result {stack.py: *nothing.gds is missing}

test stack-wrong-cell {a GDS without the cell of its name fails} -body {
    set path [file join $scratch other.gds]
    file copy -force [file join $root build npn npn13G2_nx1_1.gds] $path
    stack_drc [file join $scratch wrong] $path
} -returnCodes error -match glob -result {stack.py: *holds no cell other}

file delete -force $scratch
cleanupTests
