# Fails when a Magic log shows an error. Magic exits 0 after an unreadable
# GDS, an unknown layer or a CIF conflict, so every step that runs it reads
# its log with this script.
# Usage: tclsh layout/magic_log.tcl LOG

namespace eval magic_log {
    variable patterns {
        {(?i)\merror\M}
        {(?i)\munrecognized\M}
        {(?i)unexpected eof}
        {(?i)couldn't (be )?read}
        {(?i)\mproblems? occurred\M}
        {^magic drc: [1-9][0-9]* errors}
    }
}

# Lines of the log that show an error; an unreadable or empty log is an error
proc magic_log::problems {path} {
    variable patterns
    if {![file readable $path]} {
        error "magic log $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^Magic [0-9]+\.[0-9]+} $text]} {
        error "magic log $path has no Magic banner, so Magic did not run"
    }
    set found {}
    foreach line [split $text \n] {
        foreach pattern $patterns {
            if {[regexp $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh layout/magic_log.tcl LOG"
        exit 2
    }
    set path [lindex $argv 0]
    if {[catch {magic_log::problems $path} found]} {
        puts stderr "magic log: $found"
        exit 1
    }
    if {[llength $found]} {
        puts stderr "magic log: [llength $found] error lines in $path, the first ones:"
        foreach line [lrange $found 0 9] {
            puts stderr "    $line"
        }
        exit 1
    }
}
