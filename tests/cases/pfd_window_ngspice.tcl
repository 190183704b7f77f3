#!/usr/bin/env tclsh
set handle [open top.sp]
set title [gets $handle]
close $handle
if {![regexp {, (pair|fb) sequence, gap (\S+) ns,} $title all sequence gap]} {
    puts "stub: no sequence and gap in '$title'"
    exit 1
}
set least [dict get {pair 1.6 fb 1.5} $sequence]
set fields [list up_start=0.001 dn_start=0.001 up_end=[expr {$gap >= $least ? 1.19 : 0.002}] dn_end=0.002]
if {$sequence eq "fb"} {
    lappend fields up_set=1.18
}
lappend fields dn_peak=1.17
# PFD_WINDOW_NGSPICE garbles up_end or leaves it out
switch -- [expr {[info exists env(PFD_WINDOW_NGSPICE)] ? $env(PFD_WINDOW_NGSPICE) : ""}] {
    garbled {set fields [regsub {up_end=(\S+)} $fields {up_end=\1.5}]}
    missing {set fields [lsearch -all -inline -not -glob $fields up_end=*]}
}
puts "window [join $fields]"
