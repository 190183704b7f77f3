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

# One test file for each core that this process may use, so that the files
# share the two cores of CI; each file keeps its own scratch folder
set jobs 1
if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 1} {
    set jobs $count
}

proc start {path} {
    global running
    set channel [open |[list [info nameofexecutable] $path 2>@1] r]
    fconfigure $channel -blocking 0
    dict set running $channel [list $path ""]
    fileevent $channel readable [list collect $channel]
}

proc collect {channel} {
    global running results
    lassign [dict get $running $channel] path text
    append text [read $channel]
    if {![eof $channel]} {
        dict set running $channel [list $path $text]
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    dict unset running $channel
    dict set results $path $text
}

set running [dict create]
set results [dict create]
set waiting $paths
while {[llength $waiting] || [dict size $running]} {
    while {[llength $waiting] && [dict size $running] < $jobs} {
        start [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
    }
    vwait results
}

set passed 0
set failed 0
foreach path $paths {
    set name [file tail $path]
    set output [string trimright [dict get $results $path]]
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
