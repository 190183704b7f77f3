# Procedures of the LEF writer. Magic's own LEF gives each pin every layer
# of its net. The abstract keeps Metal1 as the pin, moves Metal2 to OBS,
# drops GatPoly (no routing layer in the kit's technology LEF) and blocks
# Metal1 in each gap of the middle rail. The antenna areas are Magic's, which
# it measures on the layout's own connectivity: gate area is GatPoly over
# Activ on the pin's net, and diffusion area is the source and drain Activ
# contacted by that net.

source [file join [file dirname [info script]] .. tech template.tcl]

namespace eval lefout {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# PARSING

proc lefout::fail {message} {
    error "write_lef: $message"
}

# {pins {NAME {LAYER {rects}}} obs {LAYER {rects}} size {w h}
# antenna {NAME {gate AREA diff AREA}}} from Magic's LEF
proc lefout::parse {path} {
    set pins [dict create]
    set obs [dict create]
    set antenna [dict create]
    set size {}
    set section ""
    set layer ""
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            SIZE {
                set size [list [lindex $words 1] [lindex $words 3]]
            }
            PIN {
                set section pin
                set pin [lindex $words 1]
                dict set pins $pin [dict create]
            }
            ANTENNAGATEAREA - ANTENNADIFFAREA {
                set value [lindex $words 1]
                if {$section ne "pin" || ![regexp {^(\d+\.?\d*|\.\d+)$} $value]} {
                    fail "$path: unreadable line '[string trim $line]'"
                }
                dict set antenna $pin [expr {[lindex $words 0] eq "ANTENNAGATEAREA" ? "gate" : "diff"}] $value
            }
            OBS {
                set section obs
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                set rect [lrange $words 1 4]
                foreach value $rect {
                    if {![string is double -strict $value]} {
                        fail "$path: unreadable line '$line'"
                    }
                }
                if {$section eq "pin"} {
                    set old {}
                    if {[dict exists $pins $pin $layer]} {
                        set old [dict get $pins $pin $layer]
                    }
                    dict set pins $pin $layer [concat $old [list $rect]]
                } elseif {$section eq "obs"} {
                    dict lappend obs $layer $rect
                } else {
                    fail "$path: RECT outside a pin or OBS"
                }
            }
            END {
                set what [lindex $words 1]
                if {($section eq "obs" && $what eq "") || ($section eq "pin" && $what eq $pin)} {
                    set section ""
                }
            }
        }
    }
    if {[llength $size] != 2} {
        fail "$path: no SIZE"
    }
    return [dict create pins $pins obs $obs size $size antenna $antenna]
}

# GEOMETRY

# Parts of rect a outside rect b
proc lefout::subtract {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    if {$bx1 >= $ax2 || $bx2 <= $ax1 || $by1 >= $ay2 || $by2 <= $ay1} {
        return [list $a]
    }
    set parts {}
    if {$ay1 < $by1} {lappend parts [list $ax1 $ay1 $ax2 $by1]}
    if {$by2 < $ay2} {lappend parts [list $ax1 $by2 $ax2 $ay2]}
    set y1 [expr {max($ay1, $by1)}]
    set y2 [expr {min($ay2, $by2)}]
    if {$ax1 < $bx1} {lappend parts [list $ax1 $y1 $bx1 $y2]}
    if {$bx2 < $ax2} {lappend parts [list $bx2 $y1 $ax2 $y2]}
    return $parts
}

# Gaps of the middle rail: stretches of its line with no full-height VDD Metal1
proc lefout::rail_gaps {rects width} {
    variable ::vultar::T
    set low [expr {$::vultar::T(vdd_y) - $::vultar::T(rail_width) / 2.0}]
    set high [expr {$::vultar::T(vdd_y) + $::vultar::T(rail_width) / 2.0}]
    set spans {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$y1 <= $low + 1e-6 && $y2 >= $high - 1e-6} {
            lappend spans [list $x1 $x2]
        }
    }
    set gaps {}
    set x 0.0
    foreach span [lsort -real -index 0 $spans] {
        lassign $span x1 x2
        if {$x1 > $x + 1e-6} {
            lappend gaps [list $x $low $x1 $high]
        }
        set x [expr {max($x, $x2)}]
    }
    if {$x < $width - 1e-6} {
        lappend gaps [list $x $low $width $high]
    }
    return $gaps
}

proc lefout::directions {cell} {
    variable root
    set path [file join $root cells $cell $cell.v]
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach {all kind names} [regexp -all -inline {\m(input|output|inout)\s+([^;]+);} $text] {
        foreach name [split $names ,] {
            dict set found [string trim $name] [string toupper $kind]
        }
    }
    return $found
}

# WRITING

# Six decimals, as Magic writes them, without trailing zeros
proc lefout::area {value} {
    return [regsub {\.?0+$} [format %.6f $value] ""]
}

# Antenna lines of one signal pin, in the form of the kit's cell LEF
proc lefout::antenna {cell pin direction areas} {
    set gate 0.0
    set diff 0.0
    if {[dict exists $areas gate]} {set gate [dict get $areas gate]}
    if {[dict exists $areas diff]} {set diff [dict get $areas diff]}
    if {$direction eq "INPUT" && $gate <= 0} {
        fail "$cell: input $pin reaches no gate in the layout"
    }
    if {$direction eq "OUTPUT" && $diff <= 0} {
        fail "$cell: output $pin reaches no diffusion in the layout"
    }
    if {$gate <= 0 && $diff <= 0} {
        fail "$cell: pin $pin reaches neither gate nor diffusion in the layout"
    }
    set text ""
    if {$diff > 0} {
        append text "    ANTENNADIFFAREA [area $diff] LAYER Metal1 ;\n"
    }
    if {$gate > 0} {
        append text "    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA [area $gate] LAYER Metal1 ;\n"
    }
    return $text
}

proc lefout::rects {indent rects} {
    set text ""
    foreach rect [lsort -unique -dictionary $rects] {
        append text "$indent  RECT [format {%.3f %.3f %.3f %.3f} {*}$rect] ;\n"
    }
    return $text
}

proc lefout::macro {cell parsed} {
    set width [lindex [dict get $parsed size] 0]
    set height [lindex [dict get $parsed size] 1]
    set pins [dict get $parsed pins]
    set obs [dict get $parsed obs]
    set antenna [dict get $parsed antenna]
    set kinds [directions $cell]

    set gaps {}
    if {[dict exists $pins VDD Metal1]} {
        set gaps [rail_gaps [dict get $pins VDD Metal1] $width]
    }
    set obs_m1 {}
    set obs_m2 {}
    if {[dict exists $obs Metal1]} {set obs_m1 [dict get $obs Metal1]}
    if {[dict exists $obs Metal2]} {set obs_m2 [dict get $obs Metal2]}

    set text "MACRO $cell\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  FOREIGN $cell 0 0 ;\n"
    append text "  SIZE [format %.3f $width] BY [format %.3f $height] ;\n"
    append text "  SYMMETRY X Y ;\n  SITE vultar_dh ;\n"
    foreach pin [lsort [dict keys $pins]] {
        set layers [dict get $pins $pin]
        if {![dict exists $layers Metal1]} {
            fail "$cell: pin $pin has no Metal1"
        }
        set shapes [dict get $layers Metal1]
        foreach gap $gaps {
            set clipped {}
            foreach rect $shapes {
                foreach part [subtract $rect $gap] {
                    lappend clipped $part
                }
            }
            set shapes $clipped
        }
        if {[dict exists $layers Metal2]} {
            lappend obs_m2 {*}[dict get $layers Metal2]
        }
        append text "  PIN $pin\n"
        switch -- $pin {
            VDD {append text "    DIRECTION INOUT ;\n    USE POWER ;\n    SHAPE ABUTMENT ;\n"}
            VSS {append text "    DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;\n"}
            default {
                if {![dict exists $kinds $pin]} {
                    fail "$cell: pin $pin is not a port of its Verilog model"
                }
                set direction [dict get $kinds $pin]
                set areas [expr {[dict exists $antenna $pin] ? [dict get $antenna $pin] : {}}]
                append text "    DIRECTION $direction ;\n    USE SIGNAL ;\n"
                append text [antenna $cell $pin $direction $areas]
            }
        }
        append text "    PORT\n      LAYER Metal1 ;\n"
        append text [rects "      " $shapes]
        append text "    END\n  END $pin\n"
    }
    foreach pin [dict keys $kinds] {
        if {![dict exists $pins $pin]} {
            fail "$cell: port $pin of the Verilog model has no pin in the layout"
        }
    }
    append text "  OBS\n"
    if {[llength $obs_m1] || [llength $gaps]} {
        append text "    LAYER Metal1 ;\n"
        append text [rects "    " [concat $obs_m1 $gaps]]
    }
    if {[llength $obs_m2]} {
        append text "    LAYER Metal2 ;\n"
        append text [rects "    " $obs_m2]
    }
    append text "  END\nEND $cell\n"
    return $text
}

