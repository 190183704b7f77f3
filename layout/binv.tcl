source [file join [file dirname [info script]] mos.tcl]
source [file join [file dirname [info script]] binv_params.tcl]

namespace eval vultar {
    # Heights of the output stage, in um
    variable stage
    set stage(y_bar) 5.865 ;# Y across the upper rows and over the rings
    set stage(y_base) 2.415 ;# base wires, level with the npn13G2 base bars
    set stage(y_an) 5.20 ;# AN pads of the base-drive NOR in the upper half
    set stage(y_an_low) 1.10 ;# AN under the resistors and the rings
    set stage(y_re) 2.185 ;# lower edge of each rppd body
    set stage(pad_offset) 0.42 ;# AB pad left of the first column of the shunt strip
    set stage(via_inset) 0.35 ;# Metal2 jumper inside a resistor head
    set stage(stub_reach) 1.50 ;# farthest a Y jumper may stand right of R1

    # PMOS diffusion keeps this far from a side edge, past mos.tcl's
    # psd_clear, and is never stretched: sg13g2_slgcp_1's pSD reaches down
    # to y = 1.76 um, the pSD Magic grows round a stretched strip stops at
    # 1.88 um, and the notch between them is under 0.31 um (pSD.b).
    set stage(psd_clear) 0.70

    # The kit's rppd PCell about its body's lower left corner, and the
    # rules that place it
    variable resistor
    set resistor(head_reach) 0.43 ;# each head's Metal1 past its end of the body
    set resistor(head_depth) 0.30
    set resistor(extblock) 0.20
    set resistor(extb_psd) 0.31 ;# EXTB.c
    set resistor(psd_grow) 0.18

    # Base and emitter metal of the npn13G2 PCell about its origin
    variable npn_metal
    set npn_metal(base_half) 0.975
    set npn_metal(emitter_half) 0.35
    set npn_metal(collector_low) 1.01
}

# Reads the kit's rppd PCell GDS for w and l, unrotated, with its body's
# lower left corner at (x, y)
proc vultar::rppd {w l x y} {
    variable root
    set name [rppd_name $w $l]
    set gds [file join $root build npn $name.gds]
    if {![file exists $gds]} {
        error "vultar::rppd: $gds is missing; run make build/npn/$name.gds first"
    }
    place_readonly $name $gds $x $y
}

# SHUNT AND Q1 BASE STRIP
# MP3 and MN3 fingers with MP1 and MN1 at the right, all gated by AB. Column
# types: A has VDD over Y (Y is MN1's source or MN3's drain), B has Y over
# VSS, C is B1. Y is joined on the bar between the rows, B1 on Metal2.

proc vultar::shunt_strip {x0 length shunt base1 x_pad} {
    variable T
    variable rule
    variable mos_row
    variable stage
    lassign $shunt n3 p3 w3
    lassign $base1 n1 p1 w1
    set pitch [expr {$rule(cont) + 2 * $rule(cont_gate) + $length}]
    set count [expr {$n3 + $n1}]

    set types {}
    set columns {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend columns [expr {$x0 + $rule(diff_cont) + $rule(cont) / 2.0 + $i * $pitch}]
        if {$i <= $n3} {
            lappend types [expr {($n3 - $i) % 2 == 0 ? "A" : "B"}]
        } else {
            lappend types [expr {($i - $n3) % 2 == 1 ? "C" : "A"}]
        }
    }
    set heights {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend heights [expr {$i <= $n3 ? [list $p3 $w3] : [list $p1 $w1]}]
    }

    # DIFFUSION, one rectangle a gate; a taller segment stops short of a
    # shorter neighbour's gate by the poly to diffusion space
    set p_edge [mos_y high $mos_row(p_bottom)]
    set n_edge [mos_y high $mos_row(n_top)]
    set end [expr {$rule(cont) / 2.0 + $rule(diff_cont)}]
    set short [expr {$rule(cont) / 2.0 + $rule(cont_gate) - $rule(poly_diff)}]
    for {set i 1} {$i <= $count} {incr i} {
        lassign [lindex $heights [expr {$i - 1}]] hp hn
        foreach kind {p n} height [list $hp $hn] index {0 1} {
            set left $end
            set right $end
            if {$i > 1 && [lindex $heights [expr {$i - 2}] $index] < $height - 1e-9} {
                set left $short
            }
            if {$i < $count && [lindex $heights $i $index] < $height - 1e-9} {
                set right $short
            }
            set x1 [expr {[lindex $columns [expr {$i - 1}]] - $left}]
            set x2 [expr {[lindex $columns $i] + $right}]
            if {$kind eq "p"} {
                rect pdiff $x1 [expr {$p_edge - $height}] $x2 $p_edge
            } else {
                rect ndiff $x1 $n_edge $x2 [expr {$n_edge + $height}]
            }
        }
    }

    # GATES
    set gates {}
    for {set i 1} {$i <= $count} {incr i} {
        lassign [lindex $heights [expr {$i - 1}]] hp hn
        set x [expr {[lindex $columns [expr {$i - 1}]] + $pitch / 2.0}]
        lappend gates $x
        poly_column $x $length [expr {$p_edge - $hp - $rule(poly_end)}] [expr {$n_edge + $hn + $rule(poly_end)}]
    }
    rect poly $x_pad [expr {$stage(y_bar) - 0.08}] [lindex $gates end] [expr {$stage(y_bar) + 0.08}]
    pcont $x_pad $stage(y_bar)

    # CONTACTS AND STRAPS
    set b1 {}
    for {set i 0} {$i <= $count} {incr i} {
        set x [lindex $columns $i]
        set type [lindex $types $i]
        set near {}
        if {$i > 0} {lappend near [lindex $heights [expr {$i - 1}]]}
        if {$i < $count} {lappend near [lindex $heights $i]}
        set hp [tcl::mathfunc::min {*}[lmap pair $near {lindex $pair 0}]]
        set hn [tcl::mathfunc::min {*}[lmap pair $near {lindex $pair 1}]]
        set p_lo [expr {$p_edge - $hp + $rule(diff_cont)}]
        set p_hi [expr {$p_edge - $rule(diff_cont)}]
        set n_lo [expr {$n_edge + $rule(diff_cont)}]
        set n_hi [expr {$n_edge + $hn - $rule(diff_cont)}]
        contact_cut p $x $p_lo $p_hi
        contact_cut n $x $n_lo $n_hi
        switch -- $type {
            A {
                wire m1 0.16 $x [expr {$p_lo + 0.03}] $x $T(vdd_y)
                wire m1 0.16 $x [expr {$n_lo + 0.03}] $x $stage(y_bar)
            }
            B {
                wire m1 0.16 $x [expr {$p_hi - 0.03}] $x $stage(y_bar)
                wire m1 0.16 $x [expr {$n_hi - 0.03}] $x $T(vss_high_y)
            }
            C {
                set y_p [expr {($p_lo + $p_hi) / 2.0}]
                set y_n [expr {($n_lo + $n_hi) / 2.0}]
                foreach y [list $y_p $y_n] {
                    via1 $x $y
                    rect m1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
                }
                wire m2 0.20 $x $y_n $x $stage(y_base)
                via1 $x $stage(y_base)
                lappend b1 $x
            }
        }
    }
    set right [expr {[lindex $columns end] + $end}]
    return [dict create columns $columns types $types gates $gates b1 $b1 \
        y_left [expr {[lindex $columns 0] - $rule(cont) / 2.0}] right $right]
}

# BASE-DRIVE NOR
# B2 = !(AN | YN): MP2A and MP2B in series from VDD, MN2 and MN2F in parallel
# to VSS. Each unit is two gates, mirrored from one unit to the next so that
# neighbours share a contact. The gates run under the middle rail to pads in
# the upper half. A PMOS decap with its own strip ends the row.

proc vultar::base_nor {x0 length units finger_p finger_n l_decap} {
    variable T
    variable rule
    variable mos_row
    variable stage
    set pitch [expr {$rule(cont) + 2 * $rule(cont_gate) + $length}]
    set unit [expr {2 * $pitch}]
    lassign [mos_band low $mos_row(p_bottom) [expr {$mos_row(p_bottom) + $finger_p}]] p_lo p_hi
    lassign [mos_band low [expr {$mos_row(n_top) - $finger_n}] $mos_row(n_top)] n_lo n_hi
    set first [expr {$x0 + $rule(diff_cont) + $rule(cont) / 2.0}]
    set last [expr {$first + $units * $unit}]
    set end [expr {$rule(cont) / 2.0 + $rule(diff_cont)}]
    rect pdiff [expr {$first - $end}] $p_lo [expr {$last + $end}] $p_hi
    rect ndiff [expr {$first - $end}] $n_lo [expr {$last + $end}] $n_hi

    # Ends of units: B2 or VDD above, VSS below; middles: B2 below only
    set y_between [mos_y low $mos_row(y_between)]
    set b2 {}
    for {set j 0} {$j <= $units} {incr j} {
        set x [expr {$first + $j * $unit}]
        contact_cut p $x [expr {$p_lo + $rule(diff_cont)}] [expr {$p_hi - $rule(diff_cont)}]
        contact_cut n $x [expr {$n_lo + $rule(diff_cont)}] [expr {$n_hi - $rule(diff_cont)}]
        wire m1 0.16 $x [expr {$n_hi - 0.1}] $x $T(vss_low_y)
        if {$j % 2 == 0} {
            wire m1 0.16 $x [expr {$p_lo + 0.1}] $x $y_between
            lappend b2 $x
        } else {
            wire m1 0.16 $x [expr {$p_hi - 0.1}] $x $T(vdd_y)
        }
        if {$j < $units} {
            set middle [expr {$x + $pitch}]
            contact_cut n $middle [expr {$n_lo + $rule(diff_cont)}] [expr {$n_hi - $rule(diff_cont)}]
            wire m1 0.16 $middle [expr {$n_hi - 0.1}] $middle $y_between
            lappend b2 $middle
        }
    }
    wire m1 0.16 [lindex $b2 0] $y_between [lindex [lsort -real $b2] end] $y_between

    # Gates up to their pads: AN at y_an, YN on the Y bar's height
    set an {}
    set yn {}
    for {set k 0} {$k < $units} {incr k} {
        set left [expr {$first + $k * $unit + $pitch / 2.0}]
        set right [expr {$left + $pitch}]
        if {$k % 2 == 0} {
            lappend an $left
            lappend yn $right
        } else {
            lappend yn $left
            lappend an $right
        }
    }
    foreach x $an {
        poly_column $x $length [expr {$n_lo - $rule(poly_end)}] $stage(y_an)
        pcont $x $stage(y_an)
    }
    foreach x $yn {
        poly_column $x $length [expr {$n_lo - $rule(poly_end)}] $stage(y_bar)
        pcont $x $stage(y_bar)
    }
    set gates [lsort -real [concat $an $yn]]

    # Decap strip
    set decap_x0 [expr {$last + $end + 0.21}]
    set decap [strip p $decap_x0 $p_lo $p_hi [list {c VDD} [list g decap $l_decap] {c VDD2}]]
    set x_decap [dict get $decap decap]
    foreach name {VDD VDD2} {
        set x [dict get $decap $name]
        wire m1 0.16 $x [expr {$p_hi - 0.1}] $x $T(vdd_y)
    }
    set y_decap 1.70
    pcont $x_decap $y_decap
    poly_column $x_decap $l_decap [expr {$y_decap - 0.15}] $p_lo
    wire m1 0.16 $x_decap $y_decap $x_decap $T(vss_low_y)

    return [dict create b2 [lindex $b2 0] an $an yn $yn gates $gates \
        cut [list [expr {[lindex $gates 0] - $length / 2.0 - $rule(poly_diff)}] \
            [expr {[lindex $gates end] + $length / 2.0 + $rule(poly_diff)}]] \
        pmos [list [expr {$first - $end}] $p_lo [dict get $decap right] $p_hi] \
        right [dict get $decap right]]
}

# OUTPUT STAGE
# From the AB pad at x_pad to the right edge: the shunt strip over R1, Q1
# and Q2 with their emitter resistors, the base-drive NOR, the feedback
# inverter and the rails, wells and taps. The caller draws the input stage
# left of the strip, feeding the AB pad and the AN wire at y_an_low, which
# must reach x_an_start. Returns the cell's width and the places it needs.

proc vultar::output_stage {params x_pad lower_right} {
    variable T
    variable rule
    variable stage
    variable resistor
    variable npn_metal
    dict with params {}
    set plan [binv_plan $params]
    set l $length

    # R1 IN THE LOWER LEFT, clear of the input stage's pSD
    set w1 [expr {$w_re * $nx_up}]
    set x_r1 [snap [expr {$lower_right + $resistor(psd_grow) + $resistor(extb_psd) + $resistor(extblock)}]]
    rppd $w1 $l_re $x_r1 $stage(y_re)

    # SHUNT STRIP IN THE UPPER LEFT
    # Its B1 jumpers come down over R1 or right of it, clear of the input
    # stage, so a short strip moves right and its AB bar grows.
    set pitch [expr {$rule(cont) + 2 * $rule(cont_gate) + $l}]
    set n3 [lindex [dict get $plan shunt] 0]
    set x0 [expr {max($x_pad + $stage(pad_offset), $x_r1 + 0.20 - ($n3 + 1) * $pitch) \
        - $rule(cont) / 2.0 - $rule(diff_cont)}]
    set strip [shunt_strip [snap $x0] $l [dict get $plan shunt] [dict get $plan base1] $x_pad]
    set b1_columns [dict get $strip b1]
    set r1_low [expr {$stage(y_re) - $resistor(head_reach) + $resistor(head_depth) / 2.0}]
    set r1_high [expr {$stage(y_re) + $l_re + $resistor(head_reach) - $resistor(head_depth) / 2.0}]

    # Y down from the bar to R1's Y head: on a Y column of the strip over
    # R1, or else on the bar clear of every column and of the B1 jumpers,
    # over R1 or right of it with a stub along the head
    set columns [dict get $strip columns]
    set reach [expr {$x_r1 + $w1 + $stage(stub_reach)}]
    set x_y ""
    foreach column $columns type [dict get $strip types] {
        if {$type ne "C" && $column >= $x_r1 + 0.17 && $column <= $reach
                && [tcl::mathfunc::min 1.0 {*}[lmap b1 $b1_columns {expr {abs($b1 - $column)}}]] >= 0.46} {
            set x_y $column
            break
        }
    }
    for {set x [expr {$x_r1 + 0.17}]} {$x_y eq "" && $x <= $reach} {set x [expr {$x + $T(grid)}]} {
        if {[tcl::mathfunc::min {*}[lmap column $columns {expr {abs($column - $x)}}]] >= 0.46} {
            set x_y [snap $x]
        }
    }
    if {$x_y eq ""} {
        binv_fail "no place on the Y bar from [format %.3f $x_r1] to [format %.3f $reach] um keeps clear of the shunt strip's columns"
    }
    if {$x_y > $x_r1 + $w1 - 0.17} {
        rect m1 [expr {$x_r1 + $w1 - 0.10}] [expr {$r1_low - $resistor(head_depth) / 2.0}] \
            [expr {$x_y + 0.15}] [expr {$r1_low + $resistor(head_depth) / 2.0}]
    }
    via1 $x_y $stage(y_bar)
    wire m2 0.20 $x_y $stage(y_bar) $x_y $r1_low
    via1 $x_y $r1_low

    # NPN13G2 COLUMN
    set left_edge [expr {max([dict get $strip right], $x_r1 + $w1, $x_y + 0.15)}]
    set nwell_left [expr {$left_edge + 0.31}]
    set q1 [snap [expr {$nwell_left + $T(npn_clearance) + $T(npn_psd_half_x)}]]
    set q1_span [expr {($nx_up - 1) * $T(npn_nx_step)}]
    set q2 [expr {$q1 + $q1_span + $T(npn_pitch_x)}]
    set q2_span [expr {($nx_down - 1) * $T(npn_nx_step)}]
    set ring_right [expr {$q2 + $q2_span + $T(npn_psd_half_x)}]
    set npn_y $T(npn_origin_y)
    set nwell_right [expr {$ring_right + $T(npn_clearance)}]

    # E1 from the first emitter strip to R1's upper head, B1 to Q1's base
    set e_half [expr {$resistor(head_depth) / 2.0}]
    rect m1 [expr {$x_r1 + $w1 - 0.10}] [expr {$r1_high - $e_half}] \
        [expr {$q1 + $npn_metal(emitter_half)}] [expr {$r1_high + $e_half}]
    wire m1 0.24 [lindex $b1_columns 0] $stage(y_base) [expr {$q1 - $npn_metal(base_half) + 0.10}] $stage(y_base)

    # RIGHT REGION
    # R2 next to Q2's ring, then the AN jumper, the NOR and its decap in the
    # lower half; the feedback inverter over R2 in the upper half
    set w2 [expr {$w_re * $nx_down}]
    set x_r2 [snap [expr {$ring_right + $resistor(extb_psd) + $resistor(extblock)}]]
    rppd $w2 $l_re $x_r2 $stage(y_re)
    set r2_low $r1_low
    set r2_high $r1_high
    set q2_right [expr {$q2 + $q2_span}]
    rect m1 [expr {$q2_right - $npn_metal(emitter_half)}] [expr {$r2_high - $e_half}] \
        [expr {$x_r2 + 0.10}] [expr {$r2_high + $e_half}]

    # R2 to the lower VSS rail on Metal2; the via keeps half the Via1 space
    # from the edge, because a mirrored cell below puts its own via there
    set x_vss [expr {$x_r2 + $stage(via_inset)}]
    set y_rail_via [expr {$T(edge_via1) + 0.10}]
    via1 $x_vss $r2_low
    wire m2 0.20 $x_vss $r2_low $x_vss [expr {max($T(edge_metal2) + 0.10, $y_rail_via)}]
    via1 $x_vss $y_rail_via

    lassign [dict get $plan feedback] nf_f fp_f fn_f
    set feedback [inverter half high x [expr {$nwell_right + 0.31}] nf $nf_f w_n $fn_f w_p $fp_f \
        length $l first source input left]
    set x_an [expr {max($x_r2 + $w2 - $stage(via_inset), [dict get $feedback right] + 0.45)}]
    via1 $x_an $stage(y_an_low)
    wire m2 0.20 $x_an $stage(y_an_low) $x_an $stage(y_an)
    via1 $x_an $stage(y_an)

    lassign [dict get $plan base2] units fp_2 fn_2
    set nor_x0 [expr {max($x_r2 + $w2 + $resistor(extblock) + $resistor(extb_psd) + $resistor(psd_grow), $x_an + 0.40)}]
    set nor [base_nor [snap $nor_x0] $l $units $fp_2 $fn_2 $l_decap]

    # B2 from the NOR's first PMOS contact to Q2's base
    wire m1 0.24 [expr {$q2_right + $npn_metal(base_half) - 0.10}] $stage(y_base) [dict get $nor b2] $stage(y_base)

    # AN and YN to the NOR's pads
    set an_pads [dict get $nor an]
    wire m1 0.24 $x_an $stage(y_an) [lindex [lsort -real $an_pads] end] $stage(y_an)
    set yn_pads [dict get $nor yn]
    wire m1 0.16 [dict get $feedback out] $stage(y_bar) [lindex [lsort -real $yn_pads] end] $stage(y_bar)

    # Y from the strip across the rings to the feedback inverter's pad; Q2's
    # collector rises to it
    set y_half 0.08
    rect m1 [dict get $strip y_left] [expr {$stage(y_bar) - $y_half}] \
        [lindex [dict get $feedback pad] 0] [expr {$stage(y_bar) + $y_half}]
    set collector_low [expr {$npn_y + $npn_metal(collector_low)}]
    rect m1 [expr {$q2 - 0.15}] [expr {$collector_low + 0.05}] [expr {$q2 + 0.15}] [expr {$stage(y_bar) + $y_half}]

    # WIDTH
    set right_edge [expr {max([dict get $nor right], [dict get $feedback reach])}]
    set needed [expr {int(ceil(($right_edge + $stage(psd_clear)) / $T(site_width) - 1e-6))}]
    if {$sites == 0} {
        set sites $needed
    } elseif {$sites < $needed} {
        binv_fail "the devices need $needed sites, more than the $sites given"
    }
    set width [expr {$sites * $T(site_width)}]
    if {$q1 - $T(npn_psd_half_x) < 0.61 - 1e-9 || $width - $ring_right < 0.61 - 1e-9} {
        binv_fail "an npn13G2 ring comes within 0.61 um of a side edge, where a kit cell's NWell may reach"
    }

    # RAILS, WELLS, TAPS
    rails $width
    nwell [expr {-$T(nwell_overhang)}] $nwell_left
    nwell $nwell_right [expr {$width + $T(nwell_overhang)}]
    tap n $T(vdd_y) 0 [expr {$nwell_left - 0.31}]
    lassign [dict get $nor cut] cut_low cut_high
    tap n $T(vdd_y) [expr {$nwell_right + 0.31}] $cut_low
    tap n $T(vdd_y) $cut_high $width
    tap p $T(vss_low_y) 0 $width
    tap p $T(vss_high_y) 0 $width

    # The ring's pSD starts 0.225 um inside the cell, 0.045 um from the pSD
    # of a plain tap strip. The strip is widened under the rings until its
    # pSD overlaps theirs, and its Activ stays clear of the ring's Activ,
    # which would otherwise need 0.2 um of pSD around all of it (npnG2.c).
    set ring_x1 [expr {$q1 - $T(npn_psd_half_x) - 0.03}]
    set ring_x2 [expr {$ring_right + 0.03}]
    rect psd $ring_x1 [expr {-$T(ptap_half)}] $ring_x2 $T(tap_ring_reach)
    rect psd $ring_x1 [expr {$T(height) - $T(tap_ring_reach)}] $ring_x2 [expr {$T(height) + $T(ptap_half)}]

    # NPN13G2 DEVICES
    npn [list $nx_up $nx_down] $q1 $npn_y
    rail_gap $nx_up $q1
    rail_gap $nx_down $q2

    # Q1 collector to the rail on both sides of its emitters
    rect m1 [expr {$q1 - $T(plate_half)}] $T(vdd_y) [expr {$q1 - $T(gap_half)}] 4.60
    rect m1 [expr {$q1 + $q1_span + $T(gap_half)}] $T(vdd_y) [expr {$q1 + $q1_span + $T(plate_half)}] 4.60

    # VDD bridge over the Q2 emitters on Metal2
    set vdd_low [expr {$T(vdd_y) - $T(rail_width) / 2.0}]
    set bridge_x1 [expr {$q2 - $T(plate_half) - $T(bridge_space) - $T(bridge_leg)}]
    set bridge_x2 [expr {$q2_right + $T(plate_half) + $T(bridge_space) + $T(bridge_leg)}]
    set bridge_top [expr {$T(bridge_low) + $T(bridge_height)}]
    rect m2 $bridge_x1 $T(bridge_low) $bridge_x2 $bridge_top
    rect m2 $bridge_x1 $vdd_low [expr {$bridge_x1 + $T(bridge_leg)}] $bridge_top
    rect m2 [expr {$bridge_x2 - $T(bridge_leg)}] $vdd_low $bridge_x2 $bridge_top
    via1 [expr {$bridge_x1 + $T(bridge_leg) / 2.0}] $T(vdd_y)
    via1 [expr {$bridge_x2 - $T(bridge_leg) / 2.0}] $T(vdd_y)

    return [dict create width $width sites $sites q1 $q1 q2 $q2 x_an $x_an \
        y_pin [list [dict get $strip y_left] [lindex [dict get $strip columns] end]] \
        x_r1 $x_r1]
}

# GENERATOR

proc vultar::binv {cell args} {
    variable T
    variable rule
    variable stage
    variable mos_row
    variable binv_defaults

    set params [dict merge $binv_defaults $args]
    binv_check $params
    set plan [binv_plan $params]
    dict with params {}

    load $cell -silent
    select top cell
    erase

    # INPUT STAGE IN THE LOWER LEFT
    # The buffer's output column is the AB pad's column, joined on Metal2.
    # The input inverter's pad sits above its PMOS, so that AN passes it
    # between the rows from the buffer's pad to the input's output.
    # Each has a source at its right end (the buffer's pad) or an output
    # there (the input's AN exit), whatever its finger count.
    lassign [dict get $plan buffer] nf_b fp_b fn_b
    set buffer [inverter half low x $stage(psd_clear) nf $nf_b w_n $fn_b w_p $fp_b length $length \
        first [expr {$nf_b % 2 ? "output" : "source"}] input right]
    set x_pad [dict get $buffer out]
    lassign [dict get $plan input] nf_i fp_i fn_i
    set input [inverter half low x [expr {[dict get $buffer right] + 0.21}] nf $nf_i w_n $fn_i w_p $fp_i \
        length $length first [expr {$nf_i % 2 ? "source" : "output"}] input above]
    set y_between [mos_y low $mos_row(y_between)]
    wire m1 0.16 [lindex [dict get $buffer pad] 0] $y_between [dict get $input out] $y_between

    set result [output_stage $params $x_pad [dict get $input right]]
    set width [dict get $result width]

    # AB on Metal2, AN to the NOR
    via1 $x_pad $y_between
    wire m2 0.20 $x_pad $y_between $x_pad $stage(y_bar)
    via1 $x_pad $stage(y_bar)
    rect m1 [expr {$x_pad - 0.15}] [expr {$stage(y_bar) - 0.16}] [expr {$x_pad + 0.15}] [expr {$stage(y_bar) + 0.16}]
    wire m1 0.24 [lindex [dict get $input outputs] end] $stage(y_an_low) [dict get $result x_an] $stage(y_an_low)

    # FRAME AND PINS
    frame $width
    set half [expr {$T(rail_width) / 2.0}]
    lassign [dict get $input pad] x_a y_a
    set a_right [expr {[dict get $result x_r1] + 0.02 - $rule(metal1_space)}]
    foreach source [dict get $input sources] {
        if {$source > $x_a} {
            set a_right [expr {min($a_right, $source - 0.08 - $rule(metal1_space))}]
        }
    }
    set a_left [expr {$x_a - 0.25}]
    rect m1 $a_left [expr {$y_a - 0.12}] $a_right [expr {$y_a + 0.12}]
    pin A $a_left [expr {$y_a - 0.12}] $a_right [expr {$y_a + 0.12}] 1 input signal
    lassign [dict get $result y_pin] y_left y_right
    pin Y $y_left [expr {$stage(y_bar) - 0.08}] $y_right [expr {$stage(y_bar) + 0.08}] 2 output signal
    pin VDD 0 [expr {$T(vdd_y) - $half}] 1.0 [expr {$T(vdd_y) + $half}] 3 inout power
    pin VSS 0 [expr {-$half}] 1.0 $half 4 inout ground
    pin VSS 0 [expr {$T(height) - $half}] 1.0 [expr {$T(height) + $half}] 4 inout ground

    return $result
}
