source [file join [file dirname [info script]] .. .. layout mos.tcl]

set cell    vultar_dcodly_1
set weights {0 1 1 2 2 2 2}
vultar::mos_start $cell

# SWITCHED LOAD
# Seven identical units: one on C0, two on C1 and four on C2. The links cut
# the ntap strip, so the first unit stands where every piece between two
# links still holds a contact.
set plan     [vultar::capunit_plan]
set pitch    [dict get $plan pitch]
set offset   [dict get $plan offset]
set cut_half [dict get $plan cut_half]
set start    {}
for {set step 0} {$step * $vultar::T(grid) < $vultar::T(site_width)} {incr step} {
    set x0 [vultar::snap [expr {$vultar::T(edge_diff) + $step * $vultar::T(grid)}]]
    set fits 1
    set x 0.0
    for {set k 0} {$k < [llength $weights]} {incr k} {
        set link [expr {$x0 + $offset + $k * $pitch}]
        if {![vultar::tap_holds $x [expr {$link - $cut_half}]]} {
            set fits 0
            break
        }
        set x [expr {$link + $cut_half}]
    }
    if {$fits} {
        set start $x0
        break
    }
}
if {$start eq ""} {
    error "no start of the units leaves a contact in every piece of the ntap strip"
}

set units {}
set cuts {}
for {set k 0} {$k < [llength $weights]} {incr k} {
    set unit [vultar::capunit x [vultar::snap [expr {$start + $k * $pitch}]]]
    lappend units $unit
    lappend cuts [dict get $unit cut]
}

# Links of one weight joined in the upper NWell, where the half holds no PMOS
foreach bit {1 2} {
    set members [lsearch -all -exact $weights $bit]
    set x1 [dict get [lindex $units [lindex $members 0]] x_c]
    set x2 [dict get [lindex $units [lindex $members end]] x_c]
    set y [dict get [lindex $units 0] y_join]
    vultar::rect poly $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

# INVERTER, right of the switches
# Its gate contact sits above the PMOS, so that the A bar can run left over
# the switches, where the lower half holds nothing at that height.
set last [lindex $units end]
set inverter [vultar::inverter half low x [expr {[dict get $last switch_right] + $vultar::mos_rule(diff_space)}] \
    nf 1 w_n 0.42 w_p 0.84 length 0.13 first output input above]
set x_out [dict get $inverter out]

# Y bus above the C contacts, from the first switch to the inverter's PMOS
set y_bus [dict get $last y_bus]
set x_first [dict get [lindex $units 0] x_y]
vultar::wire m1 0.24 $x_first $y_bus $x_out $y_bus

# FRAME
set reach [dict get $inverter reach]
foreach unit $units {
    set reach [expr {max($reach, [dict get $unit reach])}]
}
set width [vultar::mos_width $reach]

# DECAP, upper half right of the last link
# A PMOS with its gate on VSS, as long as the pSD keep-out of its gate from
# the right edge allows. Its pad is strapped to the last capacitor's VSS
# contact.
set x_decap [expr {[dict get $last x_c] + $cut_half}]
set gate_left [expr {$x_decap + $vultar::rule(diff_cont) + $vultar::rule(cont) + $vultar::rule(cont_gate)}]
set decap [vultar::decap_strip kind p half high x [vultar::snap $x_decap] \
    width [expr {$vultar::mos_row(p_top_max) - $vultar::mos_row(p_bottom)}] \
    length [vultar::snap [expr {$width - $vultar::psd_gate_clear - $gate_left}]]]
if {[dict get $decap reach] > $width + 1e-9} {
    error "the decap reaches [format %.3f [dict get $decap reach]] um, past the cell's $width um"
}
lassign [dict get $decap pad] x_pad y_pad
set x_vss [expr {[dict get $last x_c] + $pitch / 2.0}]
set y_vss [expr {$vultar::T(height) - $vultar::mos_row(n_top) + $vultar::rule(diff_cont) - $vultar::rule(metal_end)}]
vultar::wire m1 0.16 $x_pad $y_pad $x_pad [expr {$y_vss + 0.08}]
vultar::rect m1 [expr {$x_vss - 0.08}] $y_vss [expr {$x_pad + 0.08}] [expr {$y_vss + 0.16}]

# FRAME
set decap_area [dict get $decap area]
vultar::mos_frame $width cuts $cuts pmos [list [dict get $inverter pmos] $decap_area] vdd_index 6 vss_index 7

# PINS
lassign [dict get $inverter pad] x_a y_a
set x_source [lindex [dict get $inverter sources] 0]
lassign [vultar::pin_bar 0.20 [expr {$x_source - 0.08 - $vultar::rule(metal1_space)}] \
    [expr {$x_a - 0.13}] [expr {$x_a + 0.13}]] a1 a2
vultar::rect m1 $a1 [expr {$y_a - 0.12}] $a2 [expr {$y_a + 0.12}]
vultar::pin A $a1 [expr {$y_a - 0.12}] $a2 [expr {$y_a + 0.12}] 1 input signal

# Gate bars under the switches, one for each weight
set y_d [dict get [lindex $units 0] y_d]
set low 0.20
foreach bit {0 1 2} {
    set members [lsearch -all -exact $weights $bit]
    set pad1 [expr {[dict get [lindex $units [lindex $members 0]] x_d] - 0.13}]
    set pad2 [expr {[dict get [lindex $units [lindex $members end]] x_d] + 0.13}]
    set next [lindex $units [expr {[lindex $members end] + 1}]]
    set high [expr {$next eq "" ? $pad2 : [dict get $next x_d] - 0.13 - $vultar::rule(metal1_space)}]
    lassign [vultar::pin_bar $low $high $pad1 $pad2] d1 d2
    vultar::rect m1 $d1 [expr {$y_d - 0.12}] $d2 [expr {$y_d + 0.12}]
    vultar::pin D$bit $d1 [expr {$y_d - 0.12}] $d2 [expr {$y_d + 0.12}] [expr {$bit + 2}] input signal
    set low [expr {$d2 + $vultar::rule(metal1_space)}]
}

lassign [vultar::pin_bar [expr {$x_first - 0.12}] [expr {$x_out + 0.12}] [expr {$x_out - 0.08}] [expr {$x_out + 0.08}]] y1 y2
vultar::pin Y $y1 [expr {$y_bus - 0.12}] $y2 [expr {$y_bus + 0.12}] 5 output signal

vultar::finish $cell
