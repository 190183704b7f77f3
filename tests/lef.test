package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magic [list magic -dnull -noconsole -rcfile \
    [file join $pdk_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]]
set scratch [file join $root build tests lef]
file delete -force $scratch
file mkdir $scratch

source [file join $root lef lefout.tcl]
source [file join $root tests support.tcl]

# HELPERS

# Rects with three decimals, sorted
proc rounded {rects} {
    lsort [lmap rect $rects {format {%.3f %.3f %.3f %.3f} {*}$rect}]
}

# The macro that lefout::macro writes, read back with lefout::parse
proc macro_read {cell parsed} {
    set path [file join $::scratch $cell.macro.lef]
    set handle [open $path w]
    puts -nonewline $handle [lefout::macro $cell $parsed]
    close $handle
    return [lefout::parse $path]
}

proc write_lef {out args} {
    global root magic
    return [run_tool {*}$magic [file join $root lef write_lef.tcl] $out {*}$args]
}

set small [lefout::parse [file join $cases lef_small.lef]]

# SUBTRACT

test subtract-apart {a rect clear of the cut comes back whole} -body {
    lefout::subtract {0 0 1 1} {2 2 3 3}
} -result {{0 0 1 1}}

test subtract-touching {a cut that only touches an edge leaves the rect whole} -body {
    lefout::subtract {0 0 1 1} {1 0 2 1}
} -result {{0 0 1 1}}

test subtract-covered {a cut covering the rect leaves nothing} -body {
    lefout::subtract {1 1 2 2} {0 0 3 3}
} -result {}

test subtract-vertical-bar {a bar across the middle leaves two parts} -body {
    lefout::subtract {0 0 4 1} {1.5 -1 2.5 2}
} -result {{0 0 1.5 1} {2.5 0 4 1}}

test subtract-horizontal-bar {a bar across the middle leaves two parts} -body {
    lefout::subtract {0 0 1 4} {-1 1.5 2 2.5}
} -result {{0 0 1 1.5} {0 2.5 1 4}}

test subtract-one-side {a cut over one side trims that side} -body {
    lefout::subtract {0 0 4 1} {3 -1 5 2}
} -result {{0 0 3 1}}

test subtract-hole {a cut inside the rect leaves four parts of the remaining area} -body {
    set parts [lefout::subtract {0 0 4 4} {1 1 2 2}]
    set area 0.0
    foreach part $parts {
        lassign $part x1 y1 x2 y2
        set area [expr {$area + ($x2 - $x1) * ($y2 - $y1)}]
    }
    list [llength $parts] $area
} -result {4 15.0}

# RAIL GAPS

test rail-gaps-order {spans in any order give the same gaps} -body {
    set sorted {{0 3.56 1.5 4.0} {1.0 3.56 1.2 4.0} {2.7 3.56 4.8 4.0}}
    set unsorted {{2.7 3.56 4.8 4.0} {1.0 3.56 1.2 4.0} {0 3.56 1.5 4.0}}
    list [rounded [lefout::rail_gaps $sorted 4.8]] [rounded [lefout::rail_gaps $unsorted 4.8]]
} -result {{{1.500 3.560 2.700 4.000}} {{1.500 3.560 2.700 4.000}}}

test rail-gaps-whole {a rail across the whole width has no gap} -body {
    lefout::rail_gaps {{0 3.56 4.8 4.0}} 4.8
} -result {}

test rail-gaps-partial-height {rects short of the rail height do not fill a gap} -body {
    rounded [lefout::rail_gaps {{0 3.56 1.5 4.0} {1.5 3.60 2.7 4.0} {0.94 2.08 2.7 3.56} {2.7 3.56 4.8 4.0}} 4.8]
} -result {{1.500 3.560 2.700 4.000}}

test rail-gaps-right-end {a rail short of the right edge leaves a gap there} -body {
    rounded [lefout::rail_gaps {{0 3.56 4.0 4.0}} 4.8]
} -result {{4.000 3.560 4.800 4.000}}

# PARSE

test parse-size {SIZE gives the width and height} -body {
    dict get $small size
} -result {4.800 7.560}

test parse-pins {each pin keeps its layers in file order} -body {
    lmap pin [dict keys [dict get $small pins]] {
        list $pin [dict keys [dict get $small pins $pin]]
    }
} -result {{A {GatPoly Metal1}} {Y {Metal1 Metal2}} {VDD {Metal1 Metal2}} {VSS Metal1}}

test parse-rects {pin rects are read as written} -body {
    dict get $small pins Y Metal1
} -result {{0.900 4.985 4.200 5.225} {1.450 4.400 1.610 4.985} {3.500 3.000 3.700 4.500}}

test parse-obs {OBS rects are kept by layer} -body {
    dict get $small obs
} -result {GatPoly {{2.940 1.330 3.070 2.060}} Metal1 {{0.390 5.670 3.000 5.910}} Metal2 {{3.100 5.500 3.500 6.600}}}

test parse-bad-number {a RECT with a non-number is an error} -body {
    lefout::parse [file join $cases lef_bad_number.lef]
} -returnCodes error -match glob -result {write_lef: *lef_bad_number.lef: unreadable line '*RECT 0.200 1.575 1,150 1.815 ;'}

test parse-stray-rect {a RECT before any pin is an error} -body {
    lefout::parse [file join $cases lef_stray_rect.lef]
} -returnCodes error -match glob -result {write_lef: *lef_stray_rect.lef: RECT outside a pin or OBS}

test parse-rect-after-pin {a RECT between two pins is an error} -body {
    lefout::parse [file join $cases lef_rect_after_pin.lef]
} -returnCodes error -match glob -result {write_lef: *lef_rect_after_pin.lef: RECT outside a pin or OBS}

test parse-no-size {a LEF without SIZE is an error} -body {
    lefout::parse [file join $cases lef_no_size.lef]
} -returnCodes error -match glob -result {write_lef: *lef_no_size.lef: no SIZE}

# DIRECTIONS

test directions-model {directions come from the Verilog model} -body {
    lefout::directions vultar_binv_1
} -result {Y OUTPUT A INPUT}

test directions-missing {a cell without a Verilog model is an error} -body {
    lefout::directions nocell
} -returnCodes error -match glob -result {write_lef: */cells/nocell/nocell.v is missing}

# MACRO

test macro-pin-layers {pins keep Metal1 only} -body {
    set pins [dict get [macro_read vultar_binv_1 $small] pins]
    lmap pin [lsort [dict keys $pins]] {list $pin [dict keys [dict get $pins $pin]]}
} -result {{A Metal1} {VDD Metal1} {VSS Metal1} {Y Metal1}}

test macro-metal2-obs {pin Metal2 goes to OBS and GatPoly is dropped} -body {
    set obs [dict get [macro_read vultar_binv_1 $small] obs]
    list [lsort [dict keys $obs]] [rounded [dict get $obs Metal2]]
} -result {{Metal1 Metal2} {{1.300 3.560 1.700 4.565} {1.300 4.565 2.900 4.965} {3.100 5.500 3.500 6.600} {3.600 0.410 4.000 4.985}}}

test macro-gap-obs {every gap of the middle rail is a Metal1 OBS rect} -body {
    rounded [dict get [macro_read vultar_binv_1 $small] obs Metal1]
} -result {{0.390 5.670 3.000 5.910} {1.500 3.560 2.700 4.000} {3.300 3.560 4.000 4.000}}

test macro-clip {pin shapes are clipped out of the gaps} -body {
    set pins [dict get [macro_read vultar_binv_1 $small] pins]
    list [rounded [dict get $pins VSS Metal1]] [rounded [dict get $pins Y Metal1]]
} -result {{{0.000 -0.220 4.800 0.220} {0.000 7.340 4.800 7.780} {1.900 2.770 2.300 3.560} {1.900 4.000 2.300 4.325}} {{0.900 4.985 4.200 5.225} {1.450 4.400 1.610 4.985} {3.500 3.000 3.700 3.560} {3.500 4.000 3.700 4.500}}}

test macro-directions {signal pins take their direction from the Verilog model} -body {
    set text [lefout::macro vultar_binv_1 $small]
    regexp {PIN A\n    DIRECTION (\S+) ;} $text -> a
    regexp {PIN Y\n    DIRECTION (\S+) ;} $text -> y
    list $a $y
} -result {INPUT OUTPUT}

test macro-extra-pin {a pin that is not a port of the model is an error} -body {
    set parsed $small
    dict set parsed pins B [dict create Metal1 {{2.000 1.000 2.200 1.400}}]
    lefout::macro vultar_binv_1 $parsed
} -returnCodes error -result {write_lef: vultar_binv_1: pin B is not a port of its Verilog model}

test macro-missing-pin {a port of the model without a pin is an error} -body {
    set parsed $small
    dict unset parsed pins Y
    lefout::macro vultar_binv_1 $parsed
} -returnCodes error -result {write_lef: vultar_binv_1: port Y of the Verilog model has no pin in the layout}

# WRITE_LEF IN MAGIC

test write-lef-missing-gds {a cell without a GDS stops the writer and leaves no LEF} -body {
    set out [file join $scratch missing.lef]
    lassign [write_lef $out nocell] code output
    list $code [file exists $out] [file exists $out.part] [message_line $output write_lef:]
} -match glob -result {1 0 0 {write_lef: */build/gds/nocell.gds is missing}}

test write-lef-wrong-cell {a GDS without the named cell stops the writer and leaves no LEF} -setup {
    set gds [file join $root build gds vultar_binv_1.gds]
    if {![file exists $gds]} {
        error "$gds is missing; run make views before tclsh tests/all.tcl"
    }
    file copy -force $gds [file join $root build gds test_lef_renamed.gds]
} -body {
    set out [file join $scratch renamed.lef]
    lassign [write_lef $out test_lef_renamed] code output
    list $code [file exists $out] [file exists $out.part] [message_line $output write_lef:]
} -cleanup {
    file delete [file join $root build gds test_lef_renamed.gds]
} -match glob -result {1 0 0 {write_lef: */test_lef_renamed.gds holds no cell test_lef_renamed}}

test write-lef-no-cell {a run without cell names stops the writer and leaves no LEF} -body {
    set out [file join $scratch empty.lef]
    lassign [write_lef $out] code output
    list $code [file exists $out] [file exists $out.part] [message_line $output write_lef:]
} -result {1 0 0 {write_lef: usage: write_lef.tcl OUT CELL...}}

# CLEANUP

file delete -force $scratch
cleanupTests
