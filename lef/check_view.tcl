source [file join [file dirname [info script]] .. tech template.tcl]
source [file join [file dirname [info script]] lefout.tcl]

namespace eval lefview {
    variable shapes [file join [file dirname [file normalize [info script]]] gds_shapes.py]
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    # Metal1 clearance each side of an emitter strip, in nm. It is fixed here,
    # not taken from gap_half, so that a wrong template value shows.
    variable clearance 220
    variable checks {size site power vdd obs emitters rail vss antenna}
}

proc lefview::fail {message} {
    error "check_view: $message"
}

# Boxes of one layer of a GDS cell, flattened, in um
proc lefview::gds_boxes {path layer datatype cell} {
    variable shapes
    variable python
    if {[catch {exec $python $shapes $path $layer $datatype $cell 2>@1} output]} {
        error "gds_shapes.py: $output"
    }
    set lines [split [string trim $output] \n]
    return [list [lindex $lines 0] [lrange $lines 1 end]]
}

proc lefview::nm {value} {
    return [expr {round($value * 1000)}]
}

proc lefview::um {value} {
    return [format %.3f [expr {$value / 1000.0}]]
}

# GEOMETRY

# Rects are {x1 y1 x2 y2} in nm
proc lefview::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# Overlapping, or sharing a stretch of edge
proc lefview::joined {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    if {$ax1 > $bx2 || $bx1 > $ax2 || $ay1 > $by2 || $by1 > $ay2} {
        return 0
    }
    return [expr {min($ax2, $bx2) > max($ax1, $bx1) || min($ay2, $by2) > max($ay1, $by1)}]
}

# Parts of rects that no cover reaches
proc lefview::uncovered {rects covers} {
    foreach cover $covers {
        set left {}
        foreach rect $rects {
            lappend left {*}[lefout::subtract $rect $cover]
        }
        set rects $left
    }
    return $rects
}

# Rects cut to the band from low to high; those outside it are dropped
proc lefview::clip {rects low high} {
    set inside {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$y1 < $high && $y2 > $low && $x1 < $x2} {
            lappend inside [list $x1 [expr {max($y1, $low)}] $x2 [expr {min($y2, $high)}]]
        }
    }
    return $inside
}

# Groups of joined rects
proc lefview::pieces {rects} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set group($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {$group($i) != $group($j) && [joined [lindex $rects $i] [lindex $rects $j]]} {
                set old $group($j)
                for {set k 0} {$k < $count} {incr k} {
                    if {$group($k) == $old} {set group($k) $group($i)}
                }
            }
        }
    }
    set found [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend found $group($i) [lindex $rects $i]
    }
    return [dict values $found]
}

proc lefview::hull {rects} {
    set x1 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 0}]]
    set x2 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 2}]]
    return [list $x1 $x2]
}

# Stretches along x of some rects, for messages
proc lefview::spans {rects} {
    set merged {}
    foreach rect [lsort -integer -index 0 $rects] {
        lassign $rect x1 y1 x2 y2
        if {[llength $merged] && $x1 <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max($x2, [lindex $merged end 1])}]
        } else {
            lappend merged [list $x1 $x2]
        }
    }
    return [join [lmap span $merged {format "%s to %s" [um [lindex $span 0]] [um [lindex $span 1]]}] ", "]
}

proc lefview::band {} {
    set half [expr {$::vultar::T(rail_width) / 2.0}]
    return [list [nm [expr {$::vultar::T(vdd_y) - $half}]] [nm [expr {$::vultar::T(vdd_y) + $half}]]]
}

# READING

proc lefview::rect {line where} {
    set pattern {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;\s*$}
    if {![regexp $pattern $line all x1 y1 x2 y2]} {
        fail "$where: unreadable RECT '[string trim $line]'"
    }
    foreach value [list $x1 $y1 $x2 $y2] {
        if {![string is double -strict $value]} {
            fail "$where: unreadable RECT '[string trim $line]'"
        }
    }
    lassign [lmap value [list $x1 $y1 $x2 $y2] {nm $value}] x1 y1 x2 y2
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# ANTENNAGATEAREA or ANTENNADIFFAREA line as {gate AREA} or {diff AREA}, in um2
proc lefview::antenna {line where} {
    set pattern {^\s*ANTENNA(GATE|DIFF)AREA\s+(\d+\.?\d*|\.\d+)(\s+LAYER\s+\S+)?\s*;\s*$}
    if {![regexp $pattern $line all kind value]} {
        fail "$where: unreadable antenna area '[string trim $line]'"
    }
    return [list [string tolower $kind] $value]
}

# One macro of a LEF file: size, site, class, symmetry, pins {NAME {use USE
# direction DIRECTION rects {{LAYER RECT} ...} antenna {gate AREA diff AREA}}}
# and obs {{LAYER RECT} ...}, in nm and um2
proc lefview::macro {path cell} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set macro [dict create size {} site {} class {} symmetry {} pins {} obs {}]
    set inside 0
    set ended 0
    set section ""
    set layer ""
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            set inside [expr {$words eq [list MACRO $cell]}]
            continue
        }
        if {$words eq [list END $cell]} {
            set ended 1
            break
        }
        set where "$path line $number"
        switch -- [lindex $words 0] {
            SIZE {
                if {![regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$} $line all width height]
                        || ![string is double -strict $width] || ![string is double -strict $height]} {
                    fail "$where: unreadable SIZE '[string trim $line]'"
                }
                dict set macro size [list [nm $width] [nm $height]]
            }
            SITE - CLASS {
                dict set macro [string tolower [lindex $words 0]] [lindex $words 1]
            }
            SYMMETRY {
                dict set macro symmetry [lsearch -all -inline -not -exact [lrange $words 1 end] ";"]
            }
            PIN {
                set section pin
                set pin [lindex $words 1]
                set layer ""
                dict set macro pins $pin [dict create use "" direction "" rects {} antenna {}]
            }
            USE {
                if {$section eq "pin"} {
                    dict set macro pins $pin use [lindex $words 1]
                }
            }
            DIRECTION {
                if {$section eq "pin"} {
                    dict set macro pins $pin direction [lindex $words 1]
                }
            }
            ANTENNAGATEAREA - ANTENNADIFFAREA {
                if {$section ne "pin"} {
                    fail "$where: [lindex $words 0] outside a pin"
                }
                dict set macro pins $pin antenna {*}[antenna $line $where]
            }
            OBS {
                set section obs
                set layer ""
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                set item [list $layer [rect $line $where]]
                if {$section eq "pin"} {
                    set rects [dict get $macro pins $pin rects]
                    dict set macro pins $pin rects [linsert $rects end $item]
                } elseif {$section eq "obs"} {
                    dict lappend macro obs $item
                } else {
                    fail "$where: RECT outside a pin or OBS"
                }
            }
            POLYGON {
                fail "$where: POLYGON is not read; write the shape as RECTs"
            }
            END {
                if {$section eq "pin" && [lindex $words 1] eq $pin} {
                    set section ""
                } elseif {$section eq "obs" && [llength $words] == 1} {
                    set section ""
                }
            }
        }
    }
    if {!$inside} {
        fail "$path has no macro $cell"
    }
    if {!$ended} {
        fail "$path: macro $cell has no END $cell"
    }
    if {[llength [dict get $macro size]] != 2} {
        fail "$path: macro $cell has no SIZE"
    }
    return $macro
}

# Rects of one layer from {LAYER RECT} items
proc lefview::on_layer {items layer} {
    set rects {}
    foreach item $items {
        if {[lindex $item 0] eq $layer} {
            lappend rects [lindex $item 1]
        }
    }
    return $rects
}

proc lefview::pin_metal1 {macro pin} {
    if {![dict exists $macro pins $pin]} {
        return {}
    }
    return [on_layer [dict get $macro pins $pin rects] Metal1]
}

# Boxes in um of the boundary (189/4), Metal1 and emitter windows (33/0) of
# a built cell, read flattened, as a layout for the checks
proc lefview::layout {gds cell} {
    if {![file exists $gds]} {
        fail "$gds is missing"
    }
    foreach {name layer datatype} {boundary 189 4 metal1 8 0 windows 33 0} {
        if {[catch {gds_boxes $gds $layer $datatype $cell} result]} {
            if {[string match "*no such cell*" $result]} {
                fail "$gds holds no cell $cell"
            }
            fail "$gds: [string trim $result]"
        }
        set boxes($name) [lindex $result 1]
    }
    if {[llength $boxes(boundary)] != 1} {
        fail "$gds: $cell has [llength $boxes(boundary)] boundary boxes (189/4), not one"
    }
    return [rail_layout [lindex $boxes(boundary) 0] $boxes(metal1) $boxes(windows)]
}

# Boundary, VDD Metal1 on the rail line and emitter gaps, in nm, from boxes
# in um. The Metal1 on the band that holds an emitter window is that
# emitter's strip, and the rest is taken as VDD, because the rail is cut only
# over emitters. The gap is measured from the strip's Metal1, which is exact,
# whereas the window is only 0.07 um wide.
proc lefview::rail_layout {boundary metal1 windows} {
    variable clearance
    set boundary [lmap value $boundary {nm $value}]
    set metal1 [lmap box $metal1 {lmap value $box {nm $value}}]
    set windows [lmap box $windows {lmap value $box {nm $value}}]

    lassign [band] low high
    set windows [clip $windows $low $high]
    set strips {}
    set vdd {}
    foreach piece [pieces [clip $metal1 $low $high]] {
        set emitter 0
        foreach rect $piece {
            foreach window $windows {
                if {[overlaps $rect $window]} {set emitter 1}
            }
        }
        if {$emitter} {
            lappend strips $piece
        } else {
            lappend vdd {*}$piece
        }
    }

    # Emitters of one device share a gap: no VDD Metal1 lies between them
    set gaps {}
    set last ""
    foreach strip [lsort -integer -index {0 0} [lmap strip $strips {list [hull $strip] $strip}]] {
        lassign $strip span rects
        lassign $span x1 x2
        set apart [expr {$last eq ""}]
        foreach rect $vdd {
            if {$last ne "" && [lindex $rect 2] > $last && [lindex $rect 0] < $x1} {set apart 1}
        }
        if {$apart} {
            lappend gaps [list [expr {$x1 - $clearance}] [expr {$x2 + $clearance}] $rects]
        } else {
            lset gaps end 1 [expr {max([lindex $gaps end 1], $x2 + $clearance)}]
            lset gaps end 2 [concat [lindex $gaps end 2] $rects]
        }
        set last [expr {$last eq "" ? $x2 : max($last, $x2)}]
    }
    return [dict create boundary $boundary vdd $vdd gaps $gaps]
}

# The gaps as {x1 x2} in um
proc lefview::gap_spans {layout} {
    return [lmap gap [dict get $layout gaps] {list [um [lindex $gap 0]] [um [lindex $gap 1]]}]
}

# CHECKS
# Each returns its problems, none when the abstract agrees with the layout

proc lefview::check_size {macro layout} {
    lassign [dict get $macro size] width height
    set problems {}
    if {[list 0 0 $width $height] ne [dict get $layout boundary]} {
        lappend problems "SIZE [um $width] BY [um $height] differs from the boundary\
            [join [lmap value [dict get $layout boundary] {um $value}]]"
    }
    if {$width % [nm $::vultar::T(site_width)] != 0} {
        lappend problems "width [um $width] is not a whole number of sites"
    }
    return $problems
}

proc lefview::check_site {macro layout} {
    set problems {}
    foreach {key want} {site vultar_dh class CORE symmetry {X Y}} {
        if {[dict get $macro $key] ne $want} {
            lappend problems "[string toupper $key] is '[dict get $macro $key]', not '$want'"
        }
    }
    return $problems
}

proc lefview::check_power {macro layout} {
    if {![dict exists $macro pins VDD]} {
        return [list "no VDD pin"]
    }
    set use [dict get $macro pins VDD use]
    if {$use eq ""} {
        return [list "the VDD pin has no USE, so it is not USE POWER"]
    }
    if {$use ne "POWER"} {
        return [list "the VDD pin is USE $use, not USE POWER"]
    }
    return {}
}

proc lefview::check_vdd {macro layout} {
    lassign [band] low high
    set pin [pin_metal1 $macro VDD]
    set problems {}
    set missing [uncovered [dict get $layout vdd] $pin]
    if {[llength $missing]} {
        lappend problems "VDD Metal1 of the layout on the rail line from [spans $missing] is not in the VDD pin"
    }
    set extra [uncovered [clip $pin $low $high] [dict get $layout vdd]]
    if {[llength $extra]} {
        lappend problems "the VDD pin on the rail line from [spans $extra] has no VDD Metal1 under it"
    }
    return $problems
}

proc lefview::check_obs {macro layout} {
    lassign [band] low high
    set problems {}
    foreach rect [clip [on_layer [dict get $macro obs] Metal1] $low $high] {
        lassign $rect x1 y1 x2 y2
        set inside 0
        set near {}
        foreach gap [dict get $layout gaps] {
            lassign $gap gx1 gx2
            if {$x1 >= $gx1 && $x2 <= $gx2} {
                set inside 1
            } elseif {$x1 < $gx2 && $x2 > $gx1} {
                lappend near "[um $gx1] to [um $gx2]"
            }
        }
        if {$inside} continue
        set obs "Metal1 OBS [um $x1] to [um $x2] on the rail line"
        if {[llength $near]} {
            lappend problems "$obs reaches past the emitter gap [join $near " and "]"
        } else {
            lappend problems "$obs is over no emitter gap"
        }
    }
    return $problems
}

proc lefview::check_emitters {macro layout} {
    set obs [on_layer [dict get $macro obs] Metal1]
    set problems {}
    foreach gap [dict get $layout gaps] {
        set bare [uncovered [lindex $gap 2] $obs]
        if {[llength $bare]} {
            lappend problems "emitter Metal1 from [spans $bare] on the rail line is not under a Metal1 OBS"
        }
    }
    return $problems
}

proc lefview::check_rail {macro layout} {
    lassign [band] low high
    set line [list 0 $low [lindex [dict get $layout boundary] 2] $high]
    set covers [concat [pin_metal1 $macro VDD] [on_layer [dict get $macro obs] Metal1]]
    set open [uncovered [list $line] $covers]
    if {[llength $open]} {
        return [list "neither the VDD pin nor an OBS covers the rail line from [spans $open]"]
    }
    return {}
}

proc lefview::check_vss {macro layout} {
    set half [nm [expr {$::vultar::T(rail_width) / 2.0}]]
    set width [lindex [dict get $layout boundary] 2]
    set pin [pin_metal1 $macro VSS]
    set problems {}
    foreach y [list $::vultar::T(vss_low_y) $::vultar::T(vss_high_y)] {
        set rail [list 0 [expr {[nm $y] - $half}] $width [expr {[nm $y] + $half}]]
        set open [uncovered [list $rail] $pin]
        if {[llength $open]} {
            lappend problems "the VSS pin leaves the rail at y = [format %.3f $y] open from [spans $open]"
        }
    }
    return $problems
}

# Every signal pin carries the areas that the block's antenna check reads:
# gate area on an input, diffusion area on an output, either on an inout.
# VDD and VSS are left to the power and vss checks whatever their USE.
proc lefview::check_antenna {macro layout} {
    set problems {}
    dict for {pin data} [dict get $macro pins] {
        if {$pin in {VDD VSS} || [dict get $data use] in {POWER GROUND}} continue
        set found {}
        dict for {kind value} [dict get $data antenna] {
            if {$value > 0} {lappend found $kind}
        }
        set direction [dict get $data direction]
        switch -- $direction {
            INPUT {set wanted {gate}}
            OUTPUT {set wanted {diff}}
            INOUT {set wanted {gate diff}}
            default {
                lappend problems "signal pin $pin has no DIRECTION INPUT, OUTPUT or INOUT, so its antenna areas cannot be judged"
                continue
            }
        }
        set met 0
        foreach kind $wanted {
            if {$kind in $found} {set met 1}
        }
        if {!$met} {
            set names [lmap kind $wanted {string map {gate ANTENNAGATEAREA diff ANTENNADIFFAREA} $kind}]
            lappend problems "[string tolower $direction] $pin has no [join $names " or "] above zero"
        }
    }
    return $problems
}

# Problems of every check, as a dict from check to list
proc lefview::run {lef gds cell} {
    variable checks
    set macro [macro $lef $cell]
    set layout [layout $gds $cell]
    set found [dict create]
    foreach check $checks {
        dict set found $check [check_$check $macro $layout]
    }
    return $found
}

# COMMAND LINE
# Exits 1 when a check finds a problem and 2 when an input cannot be read

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh lef/check_view.tcl LEF GDS CELL"
        exit 2
    }
    lassign $argv lef gds cell
    if {[catch {lefview::run $lef $gds $cell} found]} {
        puts stderr $found
        exit 2
    }
    set count 0
    dict for {check problems} $found {
        foreach problem $problems {
            puts "$cell $check: $problem"
            incr count
        }
    }
    puts "check_view: problems: $count"
    exit [expr {$count > 0}]
}
