package require tcltest 2.5
namespace import ::tcltest::*

# Stands in for sign-off's lef size item, which asks for a VDD rail across the
# whole width: the middle rail of a bipolar cell is cut over its emitters.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech template.tcl]
source [file join $root lef lefout.tcl]
source [file join $root tests support.tcl]

# Boxes of one layer of a built cell
proc cell_boxes {cell layer} {
    set gds [file join $::root build gds $cell.gds]
    if {![file exists $gds]} {
        error "$gds is missing; run make views first"
    }
    return [lindex [gds_boxes $gds {*}[split $layer /] $cell] 1]
}

# Macro text of one cell from a LEF file
proc macro_text {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp "MACRO $cell\n(.*?)\nEND $cell\n" $text all body]} {
        error "$path has no macro $cell"
    }
    return $body
}

# Metal1 rects on the rail line y = vdd_y, from the VDD pin and the OBS
proc rail_line_cover {body} {
    set low [expr {$::vultar::T(vdd_y) - 0.2}]
    set high [expr {$::vultar::T(vdd_y) + 0.2}]
    set spans {}
    set section ""
    set layer ""
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            PIN {set section [lindex $words 1]}
            OBS {set section OBS}
            LAYER {set layer [lindex $words 1]}
            RECT {
                lassign [lrange $words 1 4] x1 y1 x2 y2
                if {$layer eq "Metal1" && $section in {VDD OBS} && $y1 <= $low && $y2 >= $high} {
                    lappend spans [list $section $x1 $x2]
                }
            }
        }
    }
    return $spans
}

set lef [file join $root build lef vultar.lef]
set cell vultar_binv_1

test lef-view-1 {size equals the layout's boundary} -body {
    set boundary [lindex [cell_boxes $cell 189/4] 0]
    regexp {SIZE (\S+) BY (\S+) ;} [macro_text $lef $cell] all width height
    list [format %.3f [lindex $boundary 2]] [format %.3f [lindex $boundary 3]] $width $height
} -result {18.240 7.560 18.240 7.560}

test lef-view-2 {site, class and symmetry} -body {
    set body [macro_text $lef $cell]
    list [regexp {SITE vultar_dh ;} $body] [regexp {CLASS CORE ;} $body] [regexp {SYMMETRY X Y ;} $body]
} -result {1 1 1}

test lef-view-3 {the width is a whole number of sites} -body {
    regexp {SIZE (\S+) BY} [macro_text $lef $cell] all width
    set sites [expr {$width / $::vultar::T(site_width)}]
    expr {abs($sites - round($sites)) < 1e-6}
} -result 1

test lef-view-4 {VDD pin and OBS together cover the rail line from edge to edge} -body {
    set body [macro_text $lef $cell]
    regexp {SIZE (\S+) BY} $body all width
    set x 0.0
    foreach span [lsort -real -index 1 [rail_line_cover $body]] {
        lassign $span kind x1 x2
        if {$x1 > $x + 1e-6} {
            error "nothing covers the rail line from $x to $x1"
        }
        set x [expr {max($x, $x2)}]
    }
    expr {abs($x - $width) < 1e-6}
} -result 1

test lef-view-5 {every OBS on the rail line lies over an npn13G2 emitter window} -body {
    set windows [cell_boxes $cell 33/0]
    set lonely {}
    foreach span [rail_line_cover [macro_text $lef $cell]] {
        lassign $span kind x1 x2
        if {$kind ne "OBS"} continue
        set found 0
        foreach window $windows {
            lassign $window wx1 wy1 wx2 wy2
            if {$wx1 >= $x1 && $wx2 <= $x2} {set found 1}
        }
        if {!$found} {lappend lonely [list $x1 $x2]}
    }
    list [llength $windows] $lonely
} -result {2 {}}

test lef-view-6 {each emitter window lies under a rail-line OBS} -body {
    set spans [rail_line_cover [macro_text $lef $cell]]
    set bare {}
    foreach window [cell_boxes $cell 33/0] {
        lassign $window wx1 wy1 wx2 wy2
        set covered 0
        foreach span $spans {
            lassign $span kind x1 x2
            if {$kind eq "OBS" && $wx1 >= $x1 && $wx2 <= $x2} {set covered 1}
        }
        if {!$covered} {lappend bare $window}
    }
    set bare
} -result {}

test lef-view-7 {both VSS rails run the whole width} -body {
    set body [macro_text $lef $cell]
    regexp {SIZE (\S+) BY} $body all width
    set rails 0
    foreach {all x1 y1 x2 y2} [regexp -all -inline {RECT (\S+) (\S+) (\S+) (\S+) ;} \
            [lindex [regexp -inline {PIN VSS\n(.*?)END VSS} $body] 1]] {
        if {$x1 == 0 && abs($x2 - $width) < 1e-6 && abs($y2 - $y1 - 0.44) < 1e-6} {incr rails}
    }
    set rails
} -result 2

cleanupTests
