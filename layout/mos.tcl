source [file join [file dirname [info script]] vultar.tcl]

namespace eval vultar {
    variable mos_rule
    array set mos_rule {
        diff_space   0.21
        poly_space   0.18
        min_length   0.13
    }

    # The kit's cells carry pSD 0.07 um past their side edges. Magic grows
    # pSD 0.18 um round PMOS diffusion and 0.30 um round a PMOS gate, and
    # pSD.b asks 0.31 um between them, so a PMOS diffusion nearer than
    # 0.56 um to a side edge is stretched to it, and a PMOS gate keeps 0.68 um.
    variable psd_stretch 0.56
    variable psd_gate    0.68

    # sg13g2_slgcp_1 draws its pSD 0.16 um past its edge, so an unstretched
    # PMOS diffusion keeps 0.18 + 0.31 + 0.16 um from a side edge.
    variable psd_clear   0.65

    # The pSD round a PMOS gate also keeps pSD.b from sg13g2_slgcp_1's, which
    # reaches 0.08 um higher in a flipped row, so the gate keeps 0.30 + 0.31
    # + 0.16 um from a side edge.
    variable psd_gate_clear 0.77

    variable inverter_defaults {
        half    low
        x       0.36
        nf      1
        w_n     0.42
        w_p     0.84
        length  0.13
        first   source
        input   left
    }

    variable capstack_defaults {
        x         0.15
        weights   {1}
        w         0.42
        l_switch  0.13
        l_cap     0.60
        w_up      0.42
    }
}

# HELPERS

# Height of a lower-half y in the given half
proc vultar::mos_y {half y} {
    variable T
    return [expr {$half eq "low" ? $y : $T(height) - $y}]
}

# Lower-half band y1..y2 in the given half, lowest first
proc vultar::mos_band {half y1 y2} {
    set a [mos_y $half $y1]
    set b [mos_y $half $y2]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

# Parameter checks shared by the generators: unknown keys, numbers off the
# grid, widths and lengths under the kit's minimum
proc vultar::mos_check {name defaults params numbers widths lengths} {
    variable rule
    variable mos_rule
    foreach key [dict keys $params] {
        if {![dict exists $defaults $key]} {
            error "vultar::$name: unknown parameter $key (known: [join [dict keys $defaults] {, }])"
        }
    }
    foreach key $numbers {
        set value [dict get $params $key]
        if {![string is double -strict $value]} {
            error "vultar::$name: $key = $value is not a number"
        }
        if {![on_grid $value]} {
            error "vultar::$name: $key = $value um is off the 0.005 um grid"
        }
        if {$value < 0} {
            error "vultar::$name: $key = $value um is negative"
        }
    }
    foreach key $widths {
        if {[dict get $params $key] < $rule(min_width) - 1e-9} {
            error "vultar::$name: $key = [dict get $params $key] um is under the kit's minimum width of $rule(min_width) um"
        }
    }
    foreach key $lengths {
        if {[dict get $params $key] < $mos_rule(min_length) - 1e-9} {
            error "vultar::$name: $key = [dict get $params $key] um is under the kit's minimum length of $mos_rule(min_length) um"
        }
    }
}

proc vultar::mos_limit {name key limit params} {
    set value [dict get $params $key]
    if {$value > $limit + 1e-9} {
        error "vultar::$name: $key = $value um does not fit its row (at most [format %.3f $limit] um)"
    }
}

# Whether vultar::tap puts at least one contact in a strip from x1 to x2
proc vultar::tap_holds {x1 x2} {
    variable T
    variable rule
    set first [expr {$T(track_x0) + $T(track_x) * ceil(($x1 + 0.15 - $T(track_x0)) / $T(track_x))}]
    return [expr {$first + $rule(cont) / 2.0 + $rule(diff_cont) <= $x2 + 1e-9}]
}

# Metal1 pin bar inside the window lo..hi that joins the pad x1..x2 and
# covers two Metal2 tracks, with room for a via landing on each where the
# window allows
proc vultar::pin_bar {lo hi x1 x2} {
    variable T
    set landing 0.15
    set shortest 0.72
    set best {}
    for {set n 0} {$T(track_x0) + $T(track_x) * ($n + 1) <= $hi + 1e-9} {incr n} {
        set t1 [expr {$T(track_x0) + $T(track_x) * $n}]
        set t2 [expr {$t1 + $T(track_x)}]
        if {$t1 < $lo - 1e-9} {
            continue
        }
        set a [expr {max($lo, min($x1, $t1 - $landing))}]
        set b [expr {min($hi, max($x2, $t2 + $landing))}]
        if {$b - $a < $shortest} {
            set b [expr {min($hi, $a + $shortest)}]
            set a [expr {max($lo, $b - $shortest)}]
        }
        if {$a > $x1 + 1e-9 || $b < $x2 - 1e-9 || $b - $a < $shortest - 1e-9} {
            continue
        }
        set margin [expr {min($t1 - $a, $b - $t2)}]
        if {$best eq "" || $margin > [lindex $best 2] + 1e-9
                || ($margin > [lindex $best 2] - 1e-9 && $b - $a < [lindex $best 1] - [lindex $best 0] - 1e-9)} {
            set best [list [snap $a] [snap $b] $margin]
        }
    }
    if {$best eq ""} {
        error "vultar::pin_bar: no bar within [format %.3f $lo]..[format %.3f $hi] um joins the pad and covers two Metal2 tracks"
    }
    return [lrange $best 0 1]
}

proc vultar::mos_start {cell} {
    load $cell -silent
    select top cell
    erase
}

# INVERTER COLUMN

# NMOS and PMOS strips of one half with common gates. The strip alternates
# source and output contacts from the left, starting with $first. Input left
# or right puts the gate contact between the rows at the outer source
# contact on that side, and input above puts it over the output column
# between the PMOS and the middle rail. With input none the gates are only
# joined between the rows.
proc vultar::inverter_check {params} {
    variable mos_row
    variable rule
    variable inverter_defaults
    mos_check inverter $inverter_defaults $params {x w_n w_p length} {w_n w_p} {length}
    dict with params {}
    if {$half ni {low high}} {
        error "vultar::inverter: half = $half must be low or high"
    }
    if {![string is integer -strict $nf] || $nf < 1 || $nf > 32} {
        error "vultar::inverter: nf = $nf is outside 1..32"
    }
    if {$first ni {source output}} {
        error "vultar::inverter: first = $first must be source or output"
    }
    if {$input ni {left right above none}} {
        error "vultar::inverter: input = $input must be left, right, above or none"
    }
    set last_source [expr {($first eq "source") == ($nf % 2 == 0)}]
    if {$input eq "left" && $first ne "source"} {
        error "vultar::inverter: input = left needs a source contact at the left end (first = source)"
    }
    if {$input eq "right" && !$last_source} {
        error "vultar::inverter: input = right needs a source contact at the right end"
    }
    mos_limit inverter w_n [expr {$mos_row(n_top) - $mos_row(n_bottom_min)}] $params
    mos_limit inverter w_p [expr {$mos_row(p_top_max) - $mos_row(p_bottom)}] $params
    if {$input eq "above"} {
        mos_limit inverter w_p [expr {$mos_row(y_above_max) - $mos_row(above_gap) - $mos_row(p_bottom)}] $params
    }
    variable psd_gate
    set gate_left [expr {$x + $rule(diff_cont) + $rule(cont) + $rule(cont_gate)}]
    if {$gate_left < $psd_gate - 1e-9} {
        error "vultar::inverter: x = $x um puts the first PMOS gate [format %.3f $gate_left] um from the left edge, under $psd_gate um (pSD.b)"
    }
}

proc vultar::inverter {args} {
    variable T
    variable rule
    variable mos_row
    variable psd_gate
    variable inverter_defaults

    set params [dict merge $inverter_defaults $args]
    inverter_check $params
    dict with params {}
    set l $length

    set items {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i > 0} {
            lappend items [list g g$i $l]
        }
        lappend items [list c c$i]
    }
    lassign [mos_band $half [expr {$mos_row(n_top) - $w_n}] $mos_row(n_top)] n_lo n_hi
    lassign [mos_band $half $mos_row(p_bottom) [expr {$mos_row(p_bottom) + $w_p}]] p_lo p_hi
    set centres [strip n $x $n_lo $n_hi $items]
    strip p $x $p_lo $p_hi $items
    set right [dict get $centres right]

    set gates {}
    for {set i 1} {$i <= $nf} {incr i} {
        lappend gates [dict get $centres g$i]
    }
    set sources {}
    set outputs {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {($i % 2 == 0) == ($first eq "source")} {
            lappend sources [dict get $centres c$i]
        } else {
            lappend outputs [dict get $centres c$i]
        }
    }

    # Gates across the gap between the rows
    set n_inner [mos_y $half $mos_row(n_top)]
    set p_inner [mos_y $half $mos_row(p_bottom)]
    foreach gate $gates {
        poly_column $gate $l $n_inner $p_inner
    }

    # Sources to their rails, output from NMOS to PMOS
    set n_end [mos_y $half [expr {$mos_row(n_top) - 0.1}]]
    set p_end [mos_y $half [expr {$mos_row(p_bottom) + 0.1}]]
    set vss [mos_y $half $T(vss_low_y)]
    foreach source $sources {
        wire m1 0.16 $source [mos_y $half [expr {$mos_row(n_top) - $w_n + 0.1}]] $source $vss
        wire m1 0.16 $source [mos_y $half [expr {$mos_row(p_bottom) + $w_p - 0.1}]] $source $T(vdd_y)
    }
    foreach output $outputs {
        wire m1 0.16 $output $n_end $output $p_end
    }
    if {[llength $outputs] > 1} {
        wire m1 0.16 [lindex $outputs 0] [mos_y $half $mos_row(y_between)] [lindex $outputs end] [mos_y $half $mos_row(y_between)]
    }

    # Gate contact between the rows
    set y_between [mos_y $half $mos_row(y_between)]
    set pad {}
    set x_first [lindex $gates 0]
    set x_last [lindex $gates end]
    switch -- $input {
        left {
            set pad [list [lindex $sources 0] $y_between]
            rect poly [lindex $sources 0] [expr {$y_between - 0.15}] $x_last [expr {$y_between + 0.15}]
        }
        right {
            set pad [list [lindex $sources end] $y_between]
            rect poly $x_first [expr {$y_between - 0.15}] [lindex $sources end] [expr {$y_between + 0.15}]
        }
        above {
            set y_above [mos_y $half [expr {$mos_row(p_bottom) + $w_p + $mos_row(above_gap)}]]
            set pad [list [lindex $outputs 0] $y_above]
            set x1 [expr {min($x_first - $l / 2.0, [lindex $outputs 0])}]
            set x2 [expr {max($x_last + $l / 2.0, [lindex $outputs 0])}]
            rect poly $x1 [expr {$y_above - 0.15}] $x2 [expr {$y_above + 0.15}]
        }
        none {
            if {$nf > 1} {
                rect poly $x_first [expr {$y_between - 0.08}] $x_last [expr {$y_between + 0.08}]
            }
        }
    }
    if {$pad ne ""} {
        pcont {*}$pad
    }

    set gate_high [expr {$x_last + $l / 2.0}]
    set reach [expr {max($gate_high + $psd_gate, $right + $T(edge_diff))}]
    return [dict create gates $gates sources $sources outputs $outputs \
        out [lindex $outputs 0] pad $pad y_between $y_between right $right reach $reach \
        n [list $n_lo $n_hi] p [list $p_lo $p_hi] pmos [list $x $p_lo $right $p_hi] \
        gate_rail_end [mos_y $half [expr {$mos_row(p_bottom) + $w_p + $rule(poly_end)}]]]
}

# SWITCHED MOS-CAPACITOR STACK

# One NMOS strip across the lower NMOS row holds every code bit in turn:
# VSS | D | C | X | C | ... | X | C | D | VSS, with the VSS contacts shared
# by neighbouring bits. The X gates are the capacitors on the loaded node X,
# one per unit of the bit's weight, and their channel node C is contacted
# between them. The two D gates switch C to VSS, and a PMOS in the PMOS row
# above, gated by D too, holds C at VDD while the bit is off, so that C
# never floats. The X gates run down to a poly line under the strip, the D
# gates of a bit up to a poly line over it, and the C contacts up to a
# Metal1 bar between the two.
proc vultar::capstack_check {params} {
    variable capstack_defaults
    mos_check capstack $capstack_defaults [dict remove $params weights] {x w l_switch l_cap w_up} \
        {w w_up} {l_switch l_cap}
    set weights [dict get $params weights]
    if {![llength $weights]} {
        error "vultar::capstack: weights is empty"
    }
    foreach weight $weights {
        if {![string is integer -strict $weight] || $weight < 1} {
            error "vultar::capstack: weight $weight is not a whole number of units"
        }
    }
    mos_limit capstack w [capstack_widest] $params
}

# Widest strip that leaves the X line its poly space under the D end caps
proc vultar::capstack_widest {} {
    variable T
    variable rule
    variable mos_rule
    variable mos_row
    set line_low [expr {$T(ptap_half) + $rule(poly_diff) + 0.01}]
    set lowest [expr {$line_low + $mos_rule(min_length) + 0.03 + $mos_rule(poly_space) + $rule(poly_end)}]
    return [expr {$mos_row(n_top) - max($lowest, $mos_row(n_bottom_min))}]
}

proc vultar::capstack {args} {
    variable T
    variable rule
    variable mos_rule
    variable mos_row
    variable capstack_defaults

    set params [dict merge $capstack_defaults $args]
    capstack_check $params
    dict with params {}
    set line [expr {$mos_rule(min_length) + 0.03}]

    # STRIP
    set lo [expr {$mos_row(n_top) - $w}]
    set hi $mos_row(n_top)
    set items [list {c v0}]
    set x_gates {}
    set bit 0
    foreach weight $weights {
        lappend items [list g a$bit $l_switch] [list c c${bit}_0]
        for {set k 1} {$k <= $weight} {incr k} {
            lappend items [list g x${bit}_$k $l_cap] [list c c${bit}_$k]
        }
        lappend items [list g b$bit $l_switch] [list c v[expr {$bit + 1}]]
        incr bit
    }
    set centres [strip n $x $lo $hi $items]
    set bits [llength $weights]

    # VSS contacts to the lower rail
    set sources {}
    for {set bit 0} {$bit <= $bits} {incr bit} {
        set source [dict get $centres v$bit]
        lappend sources $source
        wire m1 0.16 $source [expr {$lo + 0.1}] $source $T(vss_low_y)
    }

    # X gates down to the X line
    set line_low [expr {$T(ptap_half) + $rule(poly_diff) + 0.01}]
    set line_high [expr {$line_low + $line}]
    set bit 0
    foreach weight $weights {
        for {set k 1} {$k <= $weight} {incr k} {
            set gate [dict get $centres x${bit}_$k]
            lappend x_gates $gate
            poly_column $gate $l_cap $line_low $lo
        }
        incr bit
    }

    # X contact right of the strip, one poly-to-Activ space clear of it and
    # one Metal1 space clear of the last VSS strap
    set right [dict get $centres right]
    set last_source [lindex $sources end]
    set x_pad [snap [expr {max($right + $rule(poly_diff) + 0.15, $right + $rule(pcont_diff) + $rule(cont) / 2.0, \
        $last_source + 0.08 + $rule(metal1_space) + 0.13)}]]
    set y_pad [expr {($lo + $hi) / 2.0}]
    rect poly [expr {[lindex $x_gates 0] - $l_cap / 2.0}] $line_low [expr {$x_pad + 0.15}] $line_high
    rect poly [expr {$x_pad - 0.15}] $line_low [expr {$x_pad + 0.15}] $y_pad
    pcont $x_pad $y_pad

    # C bars, D lines and pull-up PMOS of each bit
    # The C bar runs just over the contacts, and the D contact pad rests on
    # the D line, one poly space over the X end caps.
    variable psd_clear
    set y_c [expr {$hi + 0.12}]
    set d_low [expr {$hi + $rule(poly_end) + $mos_rule(poly_space)}]
    set y_d [expr {$d_low + 0.15}]
    lassign [list [expr {$mos_row(p_top_max) - $w_up}] $mos_row(p_top_max)] p_lo p_hi
    set up_span [expr {$rule(diff_cont) + $rule(cont) + 2 * $rule(cont_gate) + $l_switch + $rule(cont) / 2.0}]
    set result {}
    set bit 0
    foreach weight $weights {
        set first [dict get $centres c${bit}_0]
        set last [dict get $centres c${bit}_$weight]
        for {set k 0} {$k <= $weight} {incr k} {
            set contact [dict get $centres c${bit}_$k]
            wire m1 0.16 $contact [expr {$hi - 0.1}] $contact $y_c
        }
        wire m1 0.16 $first $y_c $last $y_c

        set a [dict get $centres a$bit]
        set b [dict get $centres b$bit]
        foreach gate [list $a $b] {
            poly_column $gate $l_switch $hi $d_low
        }
        rect poly [expr {$a - $l_switch / 2.0}] $d_low [expr {$b + $l_switch / 2.0}] [expr {$d_low + $line}]

        # Pull-up from VDD to C, its C contact over the middle of the bar
        # unless the pSD keep-out of the left edge pushes it right
        set x_up [snap [expr {max(($first + $last) / 2.0 - $up_span, $psd_clear)}]]
        set up [strip p $x_up $p_lo $p_hi [list {c vdd} [list g d $l_switch] {c c}]]
        set x_vdd [dict get $up vdd]
        set x_gate [dict get $up d]
        set x_drop [dict get $up c]
        if {$x_drop > $last + 1e-9} {
            error "vultar::capstack: the pull-up of bit $bit drops past its C bar"
        }
        wire m1 0.16 $x_vdd [expr {$p_hi - 0.1}] $x_vdd $T(vdd_y)
        wire m1 0.16 $x_drop [expr {$p_lo + 0.1}] $x_drop $y_c
        poly_column $x_gate $l_switch [expr {$d_low + $line}] $p_lo

        # D contact left of the gate, one Metal1 space clear of the C drop
        set x_d [snap [expr {$x_drop - 0.08 - $rule(metal1_space) - 0.13}]]
        rect poly $x_d [expr {$y_d - 0.15}] $x_gate [expr {$y_d + 0.15}]
        pcont $x_d $y_d
        dict set result $bit [dict create pad $x_d drop $x_drop \
            pmos [list $x_up $p_lo [dict get $up right] $p_hi]]
        incr bit
    }

    return [dict create sources $sources bits $result y_d $y_d y_c $y_c right $right \
        x_pad [list $x_pad $y_pad] reach [expr {$x_pad + 0.15 + $rule(poly_diff)}]]
}

# FRAME

proc vultar::mos_width {reach} {
    variable T
    return [expr {int(ceil($reach / $T(site_width) - 1e-6)) * $T(site_width)}]
}

# Rails, the full NWell band, taps, PMOS strips stretched to near side edges,
# the frame and the supply pins. cuts lists the x1 x2 spans of the ntap strip
# that poly crosses.
proc vultar::mos_frame {width args} {
    variable T
    variable psd_stretch
    set params [dict merge {cuts {} pmos {} vdd_index 0 vss_index 0} $args]
    foreach key [dict keys $params] {
        if {$key ni {cuts pmos vdd_index vss_index}} {
            error "vultar::mos_frame: unknown parameter $key"
        }
    }
    dict with params {}
    set sites [expr {$width / $T(site_width)}]
    if {abs($sites - round($sites)) > 1e-6} {
        error "vultar::mos_frame: width $width um is not a whole number of [format %.2f $T(site_width)] um sites"
    }
    foreach index [list $vdd_index $vss_index] {
        if {![string is integer -strict $index] || $index < 1} {
            error "vultar::mos_frame: vdd_index and vss_index must be port numbers"
        }
    }

    variable psd_clear
    foreach rect $pmos {
        lassign $rect x1 y1 x2 y2
        foreach gap [list $x1 [expr {$width - $x2}]] {
            if {$gap >= $psd_stretch - 1e-9 && $gap < $psd_clear - 1e-9} {
                error "vultar::mos_frame: a PMOS diffusion [format %.3f $gap] um from a side edge is neither stretched to it (under $psd_stretch um) nor $psd_clear um clear of it (pSD.b)"
            }
        }
        if {$x1 < $psd_stretch - 1e-9} {
            rect pdiff $T(edge_diff) $y1 $x1 $y2
        }
        if {$width - $x2 < $psd_stretch - 1e-9} {
            rect pdiff $x2 $y1 [expr {$width - $T(edge_diff)}] $y2
        }
    }

    rails $width
    nwell [expr {-$T(nwell_overhang)}] [expr {$width + $T(nwell_overhang)}]
    tap p $T(vss_low_y) 0 $width
    tap p $T(vss_high_y) 0 $width
    set x 0.0
    foreach cut [lsort -real -index 0 $cuts] {
        lassign $cut x1 x2
        if {![tap_holds $x $x1]} {
            error "vultar::mos_frame: the ntap strip from [format %.3f $x] to [format %.3f $x1] um holds no contact"
        }
        tap n $T(vdd_y) $x $x1
        set x $x2
    }
    if {![tap_holds $x $width]} {
        error "vultar::mos_frame: the ntap strip from [format %.3f $x] to [format %.3f $width] um holds no contact"
    }
    tap n $T(vdd_y) $x $width

    frame $width
    set half [expr {$T(rail_width) / 2.0}]
    pin VDD 0 [expr {$T(vdd_y) - $half}] 1.0 [expr {$T(vdd_y) + $half}] $vdd_index inout power
    pin VSS 0 [expr {-$half}] 1.0 $half $vss_index inout ground
    pin VSS 0 [expr {$T(height) - $half}] 1.0 [expr {$T(height) + $half}] $vss_index inout ground
}

# DECAP

# MOS capacitor in one row of a half: a strip with a contact at each end and
# one gate between them. The contacts go to the row's own rail (VDD for a
# PMOS, the half's VSS rail for an NMOS), and the gate is contacted beyond
# the strip's inner edge, toward the other row, for the cell to strap to
# the opposite rail.
proc vultar::decap_strip {args} {
    variable T
    variable rule
    variable mos_rule
    variable mos_row
    variable psd_gate_clear
    set defaults {kind p half low x 0.15 width 0.42 length 0.13 pad_x {}}
    set params [dict merge $defaults $args]
    mos_check decap_strip $defaults [dict remove $params kind half pad_x] {x width length} {width} {length}
    dict with params {}
    if {$kind ni {n p}} {
        error "vultar::decap_strip: kind = $kind must be n or p"
    }
    if {$half ni {low high}} {
        error "vultar::decap_strip: half = $half must be low or high"
    }
    if {$kind eq "p"} {
        mos_limit decap_strip width [expr {$mos_row(p_top_max) - $mos_row(p_bottom)}] $params
        lassign [mos_band $half $mos_row(p_bottom) [expr {$mos_row(p_bottom) + $width}]] lo hi
        set inner [mos_y $half $mos_row(p_bottom)]
        set rail $T(vdd_y)
    } else {
        mos_limit decap_strip width [expr {$mos_row(n_top) - $mos_row(n_bottom_min)}] $params
        lassign [mos_band $half [expr {$mos_row(n_top) - $width}] $mos_row(n_top)] lo hi
        set inner [mos_y $half $mos_row(n_top)]
        set rail [expr {$half eq "low" ? $T(vss_low_y) : $T(vss_high_y)}]
    }
    set centres [strip $kind $x $lo $hi [list {c left} [list g gate $length] {c right}]]
    set gate [dict get $centres gate]
    set outer [expr {$inner == $lo ? $hi : $lo}]
    foreach contact {left right} {
        set cx [dict get $centres $contact]
        wire m1 0.16 $cx [expr {($inner + $outer) / 2.0}] $cx $rail
    }

    # The pad's Metal1 keeps the Metal1 space from the ends of the contacts
    set sign [expr {$inner == $hi ? 1 : -1}]
    set offset [expr {$rule(metal_end) - $rule(diff_cont) + $rule(metal1_space) + 0.12}]
    set pad_y [expr {$inner + $sign * $offset}]
    if {$pad_x eq ""} {
        set pad_x $gate
    }
    if {abs($pad_x - $gate) > $length / 2.0 + 0.15 - $mos_rule(min_length) + 1e-9} {
        error "vultar::decap_strip: pad_x = $pad_x um does not meet the gate at [format %.3f $gate] um"
    }
    poly_column $gate $length $inner $pad_y
    pcont $pad_x $pad_y

    set right [dict get $centres right]
    set reach [expr {$right + $T(edge_diff)}]
    if {$kind eq "p"} {
        set reach [expr {max($reach, $gate + $length / 2.0 + $psd_gate_clear)}]
    }
    return [dict create gate $gate pad [list $pad_x $pad_y] right $right reach $reach \
        area [list $x $lo $right $hi] w $width l $length]
}

# NMOS capacitor across the lower NMOS row, its gate along x so that its
# length runs up the row. The diffusion takes every height that the ptap's
# pSD below and the NWell above leave to N+ Activ, a contact row at each end
# strapped to VSS along its left side, and the gate is contacted above the
# diffusion, past its right end, for the cell to strap to VDD.
proc vultar::decap_rung {args} {
    variable T
    variable rule
    variable mos_rule
    set defaults {x1 0.15 x2 0.60}
    set params [dict merge $defaults $args]
    mos_check decap_rung $defaults $params {x1 x2} {} {}
    dict with params {}
    set psd_space 0.18  ;# pSD.d
    set psd_over  0.03  ;# Magic's pSD past a ptap
    set nwell_space 0.31  ;# NW.d
    set lo [expr {$T(ptap_half) + $psd_over + $psd_space}]
    set hi [expr {$T(nwell_low) - $nwell_space}]
    set end [expr {$rule(diff_cont) + $rule(cont) + $rule(cont_gate)}]
    set length [snap [expr {$hi - $lo - 2 * $end}]]
    set width [expr {$x2 - $x1}]
    if {$width < 2 * $rule(diff_cont) + $rule(cont) - 1e-9} {
        error "vultar::decap_rung: x1 = $x1 to x2 = $x2 um holds no contact"
    }

    rect ndiff $x1 $lo $x2 $hi
    foreach y [list [expr {$lo + $rule(diff_cont)}] [expr {$hi - $rule(diff_cont) - $rule(cont)}]] {
        rect m1 [expr {$x1 + $rule(diff_cont) - $rule(metal_end)}] $y \
            [expr {$x2 - $rule(diff_cont) + $rule(metal_end)}] [expr {$y + $rule(cont)}]
        rect ndc [expr {$x1 + $rule(diff_cont)}] $y [expr {$x2 - $rule(diff_cont)}] [expr {$y + $rule(cont)}]
    }
    set strap [expr {$x1 + $rule(diff_cont) - $rule(metal_end)}]
    rect m1 $strap $T(vss_low_y) [expr {$strap + 0.16}] [expr {$hi - $rule(diff_cont)}]

    # Gate, and a poly column from its right end cap up past the diffusion
    set g1 [expr {$lo + $end}]
    set g2 [expr {$g1 + $length}]
    set column [expr {$x2 + $rule(poly_diff)}]
    set column_right [expr {$column + $mos_rule(min_length)}]
    rect poly [expr {$x1 - $rule(poly_end)}] $g1 [expr {max($x2 + $rule(poly_end), $column_right)}] $g2
    set pad_y [expr {$hi - $rule(diff_cont) + $rule(metal1_space) + 0.12}]
    set pad_x [expr {$column_right - 0.15}]
    rect poly $column $g1 $column_right $pad_y
    pcont $pad_x $pad_y

    return [dict create pad [list $pad_x $pad_y] area [list $x1 $lo $x2 $hi] w $width l $length \
        poly_right $column_right]
}
