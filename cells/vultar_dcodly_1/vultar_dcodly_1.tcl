source [file join [file dirname [info script]] .. .. layout mos.tcl]

set cell    vultar_dcodly_1
set weights {1 2 4}
set length  0.13
vultar::mos_start $cell

# SWITCHED LOAD ON X, LOWER HALF
set stack [vultar::capstack x 0.15 weights $weights w 0.58 l_switch $length l_cap 0.59]
lassign [dict get $stack x_pad] x_link y_pad

# INPUT INVERTER, A TO X
# Its output contact comes first, next to the X contact of the load, and its
# gate contact sits above the PMOS, where the A bar runs left. It stands one
# poly space further right than the X contact needs, for the X link.
set input [vultar::inverter half low x [vultar::snap [expr {$x_link + $length / 2.0 + $vultar::mos_rule(poly_space)}]] \
    nf 1 w_n 0.42 w_p 0.84 length $length first output input above]
set x_x [dict get $input out]
vultar::rect m1 [expr {$x_link - 0.13}] [expr {$y_pad - 0.12}] $x_x [expr {$y_pad + 0.12}]

# OUTPUT BUFFER, UPPER HALF
# X rises from its contact under the middle rail to the gate of the first
# buffer inverter, so the switched load never meets the output pin.
set first [vultar::inverter half high x [expr {$x_link - $vultar::rule(diff_cont) - $vultar::rule(cont) \
    - $vultar::rule(cont_gate) - $length / 2.0}] nf 1 w_n 0.42 w_p 0.84 length $length first source input none]
vultar::poly_column $x_link $length $y_pad [dict get $first gate_rail_end]
set cut [list [expr {$x_link - $length / 2.0 - $vultar::rule(poly_diff)}] \
    [expr {$x_link + $length / 2.0 + $vultar::rule(poly_diff)}]]

set x_second [vultar::snap [expr {[dict get $first right] + $vultar::mos_rule(diff_space)}]]
set second [vultar::inverter half high x $x_second nf 1 w_n 0.42 w_p 0.84 length $length first output input above]

# X2 from the first buffer's output down past its PMOS to the second's gate
lassign [dict get $second pad] x_pad2 y_pad2
set x_out1 [dict get $first out]
vultar::wire m1 0.16 $x_out1 [lindex [dict get $first p] 1] $x_out1 $y_pad2
vultar::rect m1 [expr {$x_out1 - 0.08}] [expr {$y_pad2 - 0.12}] $x_pad2 [expr {$y_pad2 + 0.12}]

# The PMOS gates keep the pSD clearance of sg13g2_slgcp_1 from the right edge
set reach [dict get $second reach]
foreach inverter [list $input $second] {
    set gate_high [expr {[lindex [dict get $inverter gates] end] + $length / 2.0}]
    set reach [expr {max($reach, [dict get $inverter reach], $gate_high + $vultar::psd_gate_clear)}]
}
set width [vultar::mos_width $reach]

# DECAP, UPPER PMOS ROW
# PMOS gates on VSS between contacts on VDD, the first one pSD keep-out in
# from the left edge, joined over the row and strapped to the upper rail
set gates 6
set x_decap $vultar::psd_clear
set decap_end [expr {[lindex [dict get $first pmos] 0] - $vultar::mos_rule(diff_space)}]
set span [expr {$decap_end - $x_decap - 2 * $vultar::rule(diff_cont) - $vultar::rule(cont)}]
set pitch_extra [expr {$vultar::rule(cont) + 2 * $vultar::rule(cont_gate)}]
set decap_length [expr {floor(($span / $gates - $pitch_extra) / $vultar::T(grid) + 1e-6) * $vultar::T(grid)}]
set items [list {c c0}]
for {set k 1} {$k <= $gates} {incr k} {
    lappend items [list g g$k $decap_length] [list c c$k]
}
lassign [vultar::mos_band high $vultar::mos_row(p_bottom) $vultar::mos_row(p_top_max)] p_lo p_hi
set decap [vultar::strip p $x_decap $p_lo $p_hi $items]
for {set k 0} {$k <= $gates} {incr k} {
    set contact [dict get $decap c$k]
    vultar::wire m1 0.16 $contact [expr {$p_hi - 0.1}] $contact $vultar::T(vdd_y)
}
set y_join [expr {$p_hi + $vultar::rule(metal_end) - $vultar::rule(diff_cont) + $vultar::rule(metal1_space) + 0.12}]
set x_left [expr {[dict get $decap g1] - $decap_length / 2.0}]
set x_right [expr {[dict get $decap g$gates] + $decap_length / 2.0}]
vultar::rect poly $x_left [expr {$y_join - 0.15}] $x_right [expr {$y_join + 0.15}]
foreach k [list 1 $gates] {
    set x_strap [dict get $decap g$k]
    vultar::pcont $x_strap $y_join
    vultar::wire m1 0.16 $x_strap $y_join $x_strap $vultar::T(vss_high_y)
}
set decap_area [list $x_decap $p_lo [dict get $decap right] $p_hi]

# FRAME
set pmos [list [dict get $input pmos] [dict get $first pmos] [dict get $second pmos] $decap_area]
foreach bit {0 1 2} {
    lappend pmos [dict get $stack bits $bit pmos]
}
vultar::mos_frame $width cuts [list $cut] pmos $pmos vdd_index 6 vss_index 7

# PINS
lassign [dict get $input pad] x_a y_a
set x_source [lindex [dict get $input sources] 0]
set x_last_up [lindex [dict get $stack bits 2 pmos] 2]
lassign [vultar::pin_bar [expr {$x_last_up + $vultar::rule(metal1_space)}] \
    [expr {$x_source - 0.08 - $vultar::rule(metal1_space)}] [expr {$x_a - 0.13}] [expr {$x_a + 0.13}]] a1 a2
vultar::rect m1 $a1 [expr {$y_a - 0.12}] $a2 [expr {$y_a + 0.12}]
vultar::pin A $a1 [expr {$y_a - 0.12}] $a2 [expr {$y_a + 0.12}] 1 input signal

# Code bars left of each bit's C drop, one Metal1 space clear of the drop
# before
set y_d [dict get $stack y_d]
set low 0.20
foreach bit {0 1 2} {
    set pad [dict get $stack bits $bit pad]
    set high [expr {$pad + 0.13}]
    lassign [vultar::pin_bar $low $high [expr {$pad - 0.13}] $high] d1 d2
    vultar::rect m1 $d1 [expr {$y_d - 0.12}] $d2 [expr {$y_d + 0.12}]
    vultar::pin D$bit $d1 [expr {$y_d - 0.12}] $d2 [expr {$y_d + 0.12}] [expr {$bit + 2}] input signal
    set low [expr {[dict get $stack bits $bit drop] + 0.08 + $vultar::rule(metal1_space)}]
}

# Y bar between the upper rows, from the second buffer's output to the right
set x_y [dict get $second out]
set y_y [dict get $second y_between]
lassign [vultar::pin_bar [expr {$x_y - 0.08}] [expr {$width - 0.20}] [expr {$x_y - 0.08}] [expr {$x_y + 0.08}]] y1 y2
vultar::rect m1 $y1 [expr {$y_y - 0.12}] $y2 [expr {$y_y + 0.12}]
vultar::pin Y $y1 [expr {$y_y - 0.12}] $y2 [expr {$y_y + 0.12}] 5 output signal

vultar::finish $cell
