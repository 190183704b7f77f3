source [file join [file dirname [info script]] .. .. layout mos.tcl]

set cell   vultar_tdcdly_1
set length 0.13
set w_n    0.42
set w_p    0.84
vultar::mos_start $cell

# FIRST INVERTER, LOWER HALF
# The gate contact sits at the left source contact, far enough in that the
# A bar from the edge reaches two tracks.
set first [vultar::inverter half low x 0.66 nf 1 w_n $w_n w_p $w_p length $length \
    first source input left]
set x_an [dict get $first out]

# AN is contacted above the lower PMOS. The contact stands one poly space
# right of the end of the A gate, which it would otherwise meet (Gat.b).
set p_top [lindex [dict get $first p] 1]
set y_an [expr {$p_top + $vultar::mos_row(above_gap)}]
set x_link [expr {[lindex [dict get $first gates] 0] + $length / 2.0 + $vultar::mos_rule(poly_space) + 0.15}]

# SECOND INVERTER, UPPER HALF
# Two fingers, placed so that the right gate runs straight down under the
# middle rail to the AN contact
set gate_pitch [expr {$vultar::rule(cont) + 2 * $vultar::rule(cont_gate) + $length}]
set gate_two [expr {$vultar::rule(diff_cont) + $vultar::rule(cont) + $vultar::rule(cont_gate) \
    + $length / 2.0 + $gate_pitch}]
set second [vultar::inverter half high x [expr {$x_link - $gate_two}] nf 2 w_n $w_n w_p $w_p \
    length $length first source input none]

# AN TO THE SECOND INVERTER
vultar::wire m1 0.16 $x_an [expr {$p_top - 0.1}] $x_an $y_an
vultar::rect m1 $x_an [expr {$y_an - 0.12}] $x_link [expr {$y_an + 0.12}]
vultar::pcont $x_link $y_an
vultar::poly_column $x_link $length $y_an [dict get $second gate_rail_end]
set cut [list [expr {$x_link - $length / 2.0 - $vultar::rule(poly_diff)}] \
    [expr {$x_link + $length / 2.0 + $vultar::rule(poly_diff)}]]

set width [vultar::mos_width [expr {max([dict get $first reach], [dict get $second reach])}]]

# DECAP, right of the first inverter
# The gate's end cap keeps the poly space to Activ from the first inverter,
# and its pad column keeps half the poly space from the right edge.
set decap [vultar::decap_rung \
    x1 [vultar::snap [expr {[dict get $first right] + $vultar::rule(poly_diff) + $vultar::rule(poly_end)}]] \
    x2 [vultar::snap [expr {$width - $vultar::mos_rule(poly_space) / 2.0 - $vultar::rule(poly_diff) - $vultar::mos_rule(min_length)}]]]
lassign [dict get $decap pad] x_pad y_pad
vultar::wire m1 0.16 $x_pad $y_pad $x_pad $vultar::T(vdd_y)

# FRAME
vultar::mos_frame $width cuts [list $cut] pmos [list [dict get $first pmos] [dict get $second pmos]] \
    vdd_index 3 vss_index 4

# PINS
lassign [dict get $first pad] x_a y_a
lassign [vultar::pin_bar 0.20 [expr {$x_an - 0.08 - $vultar::rule(metal1_space)}] \
    [expr {$x_a - 0.13}] [expr {$x_a + 0.13}]] a1 a2
vultar::rect m1 $a1 [expr {$y_a - 0.12}] $a2 [expr {$y_a + 0.12}]
vultar::pin A $a1 [expr {$y_a - 0.12}] $a2 [expr {$y_a + 0.12}] 1 input signal

set x_y [dict get $second out]
set y_y [dict get $second y_between]
lassign [vultar::pin_bar 0.20 [expr {$width - 0.20}] [expr {$x_y - 0.08}] [expr {$x_y + 0.08}]] y1 y2
vultar::rect m1 $y1 [expr {$y_y - 0.12}] $y2 [expr {$y_y + 0.12}]
vultar::pin Y $y1 [expr {$y_y - 0.12}] $y2 [expr {$y_y + 0.12}] 2 output signal

vultar::finish $cell
