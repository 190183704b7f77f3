#!/usr/bin/env tclsh
if {![info exists env(PFD_WINDOW_VVP)] || $env(PFD_WINDOW_VVP) ne "silent"} {
    puts "window up_start=0 dn_start=0 up_set=1 up_end=x dn_end=0 dn_peak=1"
}
