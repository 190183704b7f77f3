# Magic procedures shared by the vultar layout scripts. All coordinates are
# in um, in the cell's own frame, with the lower VSS rail centred on y = 0.

source [file join [file dirname [info script]] .. tech template.tcl]

if {[tech name] ne "ihp-sg13g2"} {
    error "Magic runs technology [tech name], not ihp-sg13g2; PDK_ROOT must hold the kit"
}

namespace eval vultar {
    variable T
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Rules of the kit that the procedures below build in
    variable rule
    array set rule {
        cont            0.16
        cont_space      0.18
        diff_cont       0.07
        cont_gate       0.11
        metal_end       0.05
        poly_end        0.18
        poly_cont       0.07
        poly_diff       0.07
        pcont_diff      0.14
        min_width       0.15
        via             0.20
        metal1_space    0.18
        metal1_wide_space 0.22
    }
}

# BASIC SHAPES

proc vultar::fmt {value} {
    return [format %.3fum $value]
}

proc vultar::rect {type x1 y1 x2 y2} {
    if {$x2 < $x1} {lassign [list $x2 $x1] x1 x2}
    if {$y2 < $y1} {lassign [list $y2 $y1] y1 y2}
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $type
}

proc vultar::erase_rect {type x1 y1 x2 y2} {
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    erase $type
}


# Horizontal or vertical wire of the given width between two points
proc vultar::wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        error "vultar::wire: ($x1, $y1) to ($x2, $y2) is neither horizontal nor vertical"
    }
}

# Via1 with its Metal1 and Metal2 landings, long side along x
proc vultar::via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.10}] [expr {$x + 0.15}] [expr {$y + 0.10}]
    rect v1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Poly contact with a landing pad; the pad runs along x
proc vultar::pcont {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.12}] [expr {$x + 0.13}] [expr {$y + 0.12}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# MOS STRIPS

# One diffusion strip with gates and contacts from left to right. Items are
# {c NAME} for a contact, {g NAME LENGTH} for a gate and {s LENGTH} for
# uncontacted diffusion between two gates. Returns a dict of item centres.
proc vultar::strip {kind x0 ylo yhi items} {
    variable rule
    set diff ${kind}diff
    set width [expr {$yhi - $ylo}]
    if {$width < $rule(min_width) - 1e-9} {
        error "vultar::strip: width [format %.3f $width] um is under the kit's [format %.2f $rule(min_width)] um"
    }
    set centres [dict create]
    set x $x0
    set previous edge
    set gates {}
    set contacts {}
    foreach item $items {
        set what [lindex $item 0]
        switch -- $what {
            c {
                set space [expr {$previous eq "edge" ? $rule(diff_cont) : $rule(cont_gate)}]
                set centre [expr {$x + $space + $rule(cont) / 2.0}]
                set x [expr {$centre + $rule(cont) / 2.0}]
                lappend contacts $centre
                dict set centres [lindex $item 1] $centre
            }
            g {
                set length [lindex $item 2]
                set space [expr {$previous eq "c" ? $rule(cont_gate) : 0.0}]
                set centre [expr {$x + $space + $length / 2.0}]
                set x [expr {$centre + $length / 2.0}]
                lappend gates [list $centre $length]
                dict set centres [lindex $item 1] $centre
            }
            s {
                set x [expr {$x + [lindex $item 1]}]
            }
            default {
                error "vultar::strip: unknown item $item"
            }
        }
        set previous $what
    }
    set x1 [expr {$x + $rule(diff_cont)}]
    rect $diff $x0 $ylo $x1 $yhi
    foreach gate $gates {
        lassign $gate centre length
        rect poly [expr {$centre - $length / 2.0}] [expr {$ylo - $rule(poly_end)}] \
            [expr {$centre + $length / 2.0}] [expr {$yhi + $rule(poly_end)}]
    }
    set clo [expr {$ylo + $rule(diff_cont)}]
    set chi [expr {$yhi - $rule(diff_cont)}]
    foreach centre $contacts {
        contact_cut $kind $centre $clo $chi
    }
    dict set centres right $x1
    return $centres
}

# Contact cut from y1 to y2 over diffusion, with its Metal1
proc vultar::contact_cut {kind x y1 y2} {
    variable rule
    set half [expr {$rule(cont) / 2.0}]
    rect m1 [expr {$x - $half}] [expr {$y1 - $rule(metal_end)}] [expr {$x + $half}] [expr {$y2 + $rule(metal_end)}]
    rect ${kind}dc [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Vertical poly between two heights, one gate length wide
proc vultar::poly_column {x length y1 y2} {
    rect poly [expr {$x - $length / 2.0}] $y1 [expr {$x + $length / 2.0}] $y2
}

# RAILS, WELLS AND TAPS

proc vultar::rails {width} {
    variable T
    set half [expr {$T(rail_width) / 2.0}]
    foreach y [list $T(vss_low_y) $T(vdd_y) $T(vss_high_y)] {
        rect m1 0 [expr {$y - $half}] $width [expr {$y + $half}]
    }
}

proc vultar::nwell {x1 x2} {
    variable T
    rect nwell $x1 $T(nwell_low) $x2 $T(nwell_high)
}

# Tap strip under a rail from x1 to x2, with contacts every 0.48 um
proc vultar::tap {kind y x1 x2} {
    variable T
    variable rule
    if {$kind eq "p"} {
        lassign {psd psc} diff contact
    } else {
        lassign {nsd nsc} diff contact
    }
    set half_height [expr {$kind eq "p" ? $T(ptap_half) : $T(ntap_half)}]
    set low [expr {$y - $half_height}]
    set high [expr {$y + $half_height}]
    rect $diff $x1 $low $x2 $high
    set half [expr {$rule(cont) / 2.0}]
    set first [expr {$T(track_x0) + $T(track_x) * ceil(($x1 + 0.15 - $T(track_x0)) / $T(track_x))}]
    for {set x $first} {$x + $half + $rule(diff_cont) <= $x2 + 1e-9} {set x [expr {$x + $T(track_x)}]} {
        rect $contact [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# NPN13G2

# Reads the PCell GDS that layout/npn13g2.py writes for a row of devices with
# the given emitter counts, and places the first device's origin at (x, y)
proc vultar::npn {counts x y} {
    variable root
    set name npn13G2_nx[join $counts _]
    set gds [file join $root build npn $name.gds]
    if {![file exists $gds]} {
        error "vultar::npn: $gds is missing; run layout/npn13g2.py with nx = [join $counts ,] first"
    }
    place_readonly $name $gds $x $y
}

# Reads a PCell GDS once, keeping its layers, and places its cell at (x, y)
proc vultar::place_readonly {name gds x y} {
    set here [cellname list self]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        gds readonly true
        gds rescale false
        gds read $gds
        if {[lsearch -exact [cellname list allcells] $name] < 0} {
            error "vultar: $gds holds no cell $name"
        }
        load $here
    }
    box 0 0 0 0
    getcell $name child 0 0 parent [fmt $x] [fmt $y]
    select clear
}

# The middle rail is cut over the emitter strips of a device at x with nx emitters
proc vultar::rail_gap {nx x} {
    variable T
    set x1 [expr {$x - $T(gap_half)}]
    set x2 [expr {$x + ($nx - 1) * $T(npn_nx_step) + $T(gap_half)}]
    set half [expr {$T(rail_width) / 2.0}]
    erase_rect m1 $x1 [expr {$T(vdd_y) - $half}] $x2 [expr {$T(vdd_y) + $half}]
    rect obsm1 $x1 [expr {$T(vdd_y) - $half}] $x2 [expr {$T(vdd_y) + $half}]
    return [list $x1 $x2]
}

# CELL FRAME AND PINS

proc vultar::pin {name x1 y1 x2 y2 index class use} {
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    label $name c m1
    select area label
    port make $index
    port class $class
    port use $use
    select clear
}

proc vultar::frame {width} {
    variable T
    set height $T(height)
    property LEFclass CORE
    property LEFsite vultar_dh
    property LEFsymmetry "X Y"
    box 0 0 [fmt $width] [fmt $height]
    property FIXED_BBOX [box values]
}

proc vultar::check_drc {} {
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    if {$count > 0} {
        foreach {why boxes} [drc listall why] {
            puts stderr "magic drc: $why at [lrange $boxes 0 2]"
        }
    }
    return $count
}

# Writes the cell only when Magic's DRC finds nothing in it
proc vultar::finish {cell} {
    set count [check_drc]
    puts "magic drc: $count errors in $cell"
    if {$count > 0} {
        error "magic drc: $count errors in $cell, so no GDS was written"
    }
    write $cell
}

proc vultar::write {cell} {
    variable root
    set folder [file join $root build gds]
    file mkdir $folder
    set partial [file join $folder $cell.part.gds]
    select top cell
    gds write $partial
    file rename -force $partial [file join $folder $cell.gds]
}
