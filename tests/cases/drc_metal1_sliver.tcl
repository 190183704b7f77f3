source [file join [file dirname [info script]] .. .. layout vultar.tcl]

# Metal1 0.10 um wide, under the kit's 0.16 um (M1.a)
load test_drc_sliver -silent
select top cell
erase
vultar::rect m1 0 0 0.10 2.00
vultar::finish test_drc_sliver
