# Runs every tests/*.test file, or the ones named, each in its own tclsh, and exits non-zero on any failure.

set here [file dirname [file normalize [info script]]]
if {[llength $argv]} {
    set paths {}
    foreach name $argv {
        set path [file join $here $name]
        if {![file exists $path]} {
            puts "all.tcl: no test file $name in tests/"
            exit 1
        }
        lappend paths $path
    }
} else {
    set paths [lsort [glob -directory $here *.test]]
}

set passed 0
set failed 0
foreach path $paths {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output all total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$skip > 0} {
            puts "$name: $skip tests were skipped, which counts as failed"
            incr failed $skip
        }
    } else {
        puts "$name: no tcltest summary, so the file counts as one failure"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
