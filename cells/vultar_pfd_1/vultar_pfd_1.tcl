source [file join [file dirname [info script]] .. .. layout pfd.tcl]

set pins [vultar::pfd vultar_pfd_1]
set half [expr {$vultar::T(rail_width) / 2.0}]
set vdd_y $vultar::T(vdd_y)
set top $vultar::T(height)

vultar::pin REF {*}[dict get $pins ref] 1 input signal
vultar::pin FB {*}[dict get $pins fb] 2 input signal
vultar::pin UP {*}[dict get $pins up] 3 output signal
vultar::pin DN {*}[dict get $pins dn] 4 output signal
vultar::pin VDD 0 [expr {$vdd_y - $half}] 1.0 [expr {$vdd_y + $half}] 5 inout power
vultar::pin VSS 0 [expr {-$half}] 1.0 $half 6 inout ground
vultar::pin VSS 0 [expr {$top - $half}] 1.0 [expr {$top + $half}] 6 inout ground

vultar::finish vultar_pfd_1
