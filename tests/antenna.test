package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lef check_view.tcl]
source [file join $root tests support.tcl]

set lef [file join $root build lef vultar.lef]
set cells {vultar_binv_1 vultar_tdcdly_1 vultar_dcodly_1 vultar_pfd_1}
set cases [file join $root tests cases]
set scratch [file join $root build tests antenna]
file delete -force $scratch
file mkdir $scratch

# HELPERS

proc case {name} {
    return [file join $::cases antenna_$name.lef]
}

# A copy of a case with text replaced, each old text found exactly once
proc variant {case name args} {
    set handle [open $case]
    set text [read $handle]
    close $handle
    foreach {old new} $args {
        set count [expr {([string length $text] - [string length [string map [list $old ""] $text]]) / [string length $old]}]
        if {$count != 1} {
            error "variant: '$old' is not in $case exactly once"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $::scratch $name.lef]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc problems {path} {
    lefview::check_antenna [lefview::macro $path vultar_pfd_1] {}
}

proc built_macro {cell} {
    if {![file exists $::lef]} {
        error "$::lef is missing; run make views first"
    }
    return [lefview::macro $::lef $cell]
}

proc built_area {cell pin kind} {
    set antenna [dict get [built_macro $cell] pins $pin antenna]
    return [expr {[dict exists $antenna $kind] ? [dict get $antenna $kind] : 0.0}]
}

# Within 1% of the expected figure, so that a factor of 2 anywhere shows
proc close_to {measured expected} {
    return [expr {abs($measured - $expected) <= 0.01 * $expected}]
}

proc micrometres {value} {
    if {![regexp {^([0-9.]+)(u|n)?$} $value all number unit]} {
        error "unreadable size '$value'"
    }
    return [expr {$unit eq "n" ? $number / 1000.0 : $number}]
}

# Gate area in um2 of every net of a cell's schematic: W x L x m of each MOS
# whose gate is on the net, with the devices that make it up
proc schematic_gates {cell} {
    set path [file join $::root cells $cell $cell.spice]
    set handle [open $path]
    set text [string map [list "\n+" " "] [read $handle]]
    close $handle
    set gates [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $words 0]] || ![regexp {^sg13_(lv|hv)_(n|p)mos$} [lindex $words 5]]} {
            continue
        }
        set values [dict create m 1]
        foreach word [lrange $words 6 end] {
            if {[regexp {^(\w+)=(\S+)$} $word all key value]} {
                dict set values [string tolower $key] $value
            }
        }
        if {![dict exists $values w] || ![dict exists $values l]} {
            error "$path: [lindex $words 0] has no w or l"
        }
        set area [expr {[micrometres [dict get $values w]] * [micrometres [dict get $values l]] * [dict get $values m]}]
        set net [lindex $words 2]
        set old [expr {[dict exists $gates $net] ? [dict get $gates $net] : {0.0 {}}}]
        dict set gates $net [list [expr {[lindex $old 0] + $area}] [concat [lindex $old 1] [list [lindex $words 0]]]]
    }
    return $gates
}

proc nm_boxes {boxes} {
    return [lmap box $boxes {lmap value $box {lefview::nm $value}}]
}

# Activ of the drains on one pin, drawn in the GDS, in um2: Activ less
# GatPoly, each joined piece counted once when a Cont on it lies under the
# pin's Metal1 in the built LEF
proc drawn_drains {cell pin} {
    set gds [file join $::root build gds $cell.gds]
    if {![file exists $gds]} {
        error "$gds is missing; run make views first"
    }
    set activ [nm_boxes [lindex [gds_boxes $gds 1 0 $cell] 1]]
    set poly [nm_boxes [lindex [gds_boxes $gds 5 0 $cell] 1]]
    set contacts [nm_boxes [lindex [gds_boxes $gds 6 0 $cell] 1]]
    set metal [lefview::pin_metal1 [built_macro $cell] $pin]

    set pin_contacts {}
    foreach contact $contacts {
        foreach rect $metal {
            if {[lefview::overlaps $contact $rect]} {
                lappend pin_contacts $contact
                break
            }
        }
    }
    set area 0
    foreach piece [lefview::pieces [lefview::uncovered $activ $poly]] {
        set reached 0
        foreach rect $piece {
            foreach contact $pin_contacts {
                if {[lefview::overlaps $contact $rect]} {set reached 1}
            }
        }
        if {$reached} {
            foreach rect $piece {
                lassign $rect x1 y1 x2 y2
                incr area [expr {($x2 - $x1) * ($y2 - $y1)}]
            }
        }
    }
    return [expr {$area / 1e6}]
}

# BUILT LIBRARY

test antenna-built-check {every signal pin of every built cell carries its areas} -body {
    lmap cell $cells {list $cell [lefview::check_antenna [built_macro $cell] {}]}
} -result {{vultar_binv_1 {}} {vultar_tdcdly_1 {}} {vultar_dcodly_1 {}} {vultar_pfd_1 {}}}

test antenna-committed-check {every signal pin of the committed LEF carries its areas} -body {
    lmap cell $cells {
        list $cell [lefview::check_antenna [lefview::macro [file join $root lef vultar.lef] $cell] {}]
    }
} -result {{vultar_binv_1 {}} {vultar_tdcdly_1 {}} {vultar_dcodly_1 {}} {vultar_pfd_1 {}}}

# REF of vultar_pfd_1 reaches the gates of XMC1U (0.84 um), XMC2U (0.42 um),
# XMS6U (1.12 um) and XMS9U (0.74 um), all at L = 0.13 um: 0.4056 um2.
test antenna-hand-ref {ANTENNAGATEAREA of REF is the hand sum of W x L of its four gates} -body {
    set hand [expr {(0.84 + 0.42 + 1.12 + 0.74) * 0.13}]
    set devices [lsort [lindex [dict get [schematic_gates vultar_pfd_1] REF] 1]]
    set area [built_area vultar_pfd_1 REF gate]
    list $devices [format %.4f $hand] [close_to $area $hand]
} -result {{XMC1U XMC2U XMS6U XMS9U} 0.4056 1}

test antenna-schematic-gates {the gate area of every signal pin is W x L summed over the schematic's gates on it} -body {
    set wrong {}
    foreach cell $cells {
        set gates [schematic_gates $cell]
        dict for {pin data} [dict get [built_macro $cell] pins] {
            if {$pin in {VDD VSS}} continue
            set want [expr {[dict exists $gates $pin] ? [lindex [dict get $gates $pin] 0] : 0.0}]
            set have [built_area $cell $pin gate]
            if {($want == 0 && $have != 0) || ($want > 0 && ![close_to $have $want])} {
                lappend wrong "$cell $pin: LEF $have, schematic [format %.4f $want]"
            }
        }
    }
    set wrong
} -result {}

test antenna-drawn-up {ANTENNADIFFAREA of UP is the drawn Activ of its drains} -body {
    set drawn [drawn_drains vultar_pfd_1 UP]
    set area [built_area vultar_pfd_1 UP diff]
    list [expr {$drawn > 0}] [close_to $area $drawn]
} -result {1 1}

# vultar_binv_1 is left out because the Activ rings of its npn13G2 are not
# rectangles, and gds_shapes.py gives each as its bounding box, which covers
# the drains of Y inside the ring.
test antenna-drawn-every-output {ANTENNADIFFAREA of every output of the MOS cells is the drawn Activ of its drains} -body {
    set wrong {}
    foreach cell {vultar_tdcdly_1 vultar_dcodly_1 vultar_pfd_1} {
        dict for {pin data} [dict get [built_macro $cell] pins] {
            if {[dict get $data direction] ne "OUTPUT"} continue
            set drawn [drawn_drains $cell $pin]
            set area [built_area $cell $pin diff]
            if {![close_to $area $drawn]} {
                lappend wrong "$cell $pin: LEF $area, drawn [format %.4f $drawn]"
            }
        }
    }
    set wrong
} -result {}

test antenna-close-limit {the comparison takes 0.9% off and refuses 1.1% off, above and below} -body {
    list [close_to 1.009 1.0] [close_to 0.991 1.0] [close_to 1.011 1.0] [close_to 0.989 1.0] [close_to 0.5 1.0] [close_to 2.0 1.0]
} -result {1 1 0 0 0 0}

# CHECK CASES

test antenna-case-pass {a macro with gate area on its inputs and diffusion area on its outputs passes} -body {
    problems [case pfd]
} -result {}

test antenna-case-no-gate {an input without ANTENNAGATEAREA fails} -body {
    problems [case no_gate]
} -result {{input FB has no ANTENNAGATEAREA above zero}}

test antenna-case-no-diff {an output with gate area but no ANTENNADIFFAREA fails} -body {
    problems [case no_diff]
} -result {{output DN has no ANTENNADIFFAREA above zero}}

test antenna-case-garbled {a letter in an area stops the check} -body {
    lefview::macro [case garbled] vultar_pfd_1
} -returnCodes error -match glob -result {check_view: */antenna_garbled.lef line 37: unreadable antenna area 'ANTENNAGATEAREA 0.4O56 LAYER Metal1 ;'}

set fb_gate "ANTENNAGATEAREA 0.4056 LAYER Metal1 ;\n    PORT\n      LAYER Metal1 ;\n        RECT 4.200 5.680"

test antenna-case-zero {an input whose gate area is zero fails} -body {
    problems [variant [case pfd] zero $fb_gate [string map {0.4056 0.0000} $fb_gate]]
} -result {{input FB has no ANTENNAGATEAREA above zero}}

test antenna-case-least {an input with the least area that can be written passes} -body {
    problems [variant [case pfd] least $fb_gate [string map {0.4056 0.0001} $fb_gate]]
} -result {}

test antenna-case-diff-on-input {an input with diffusion area but no gate area fails} -body {
    problems [variant [case pfd] diff_on_input $fb_gate [string map {GATE DIFF} $fb_gate]]
} -result {{input FB has no ANTENNAGATEAREA above zero}}

test antenna-case-two-pins {two pins without areas fail, each named} -body {
    problems [variant [case no_gate] two_pins "ANTENNADIFFAREA 1.3392 LAYER Metal1 ;\n    PORT" "PORT"]
} -result {{input FB has no ANTENNAGATEAREA above zero} {output UP has no ANTENNADIFFAREA above zero}}

test antenna-case-inout {an inout passes with either area and fails with neither} -body {
    set gate [variant [case pfd] inout_gate "PIN FB\n    DIRECTION INPUT" "PIN FB\n    DIRECTION INOUT"]
    set neither [variant [case no_gate] inout_neither "PIN FB\n    DIRECTION INPUT" "PIN FB\n    DIRECTION INOUT"]
    list [problems $gate] [problems $neither]
} -result {{} {{inout FB has no ANTENNAGATEAREA or ANTENNADIFFAREA above zero}}}

test antenna-case-no-direction {a signal pin without DIRECTION fails} -body {
    problems [variant [case pfd] no_direction "PIN FB\n    DIRECTION INPUT ;\n" "PIN FB\n"]
} -result {{signal pin FB has no DIRECTION INPUT, OUTPUT or INOUT, so its antenna areas cannot be judged}}

test antenna-case-power {power and ground pins need no areas} -body {
    set macro [lefview::macro [case pfd] vultar_pfd_1]
    list [dict get $macro pins VDD antenna] [dict get $macro pins VSS antenna] [problems [case pfd]]
} -result {{} {} {}}

test antenna-case-vdd-signal {VDD written as USE SIGNAL is left to the power check} -body {
    problems [variant [case pfd] vdd_signal "USE POWER" "USE SIGNAL"]
} -result {}

test antenna-case-comma {an area written with a comma stops the check} -body {
    lefview::macro [variant [case pfd] comma $fb_gate [string map {0.4056 0,4056} $fb_gate]] vultar_pfd_1
} -returnCodes error -match glob -result {check_view: *comma.lef line 27: unreadable antenna area 'ANTENNAGATEAREA 0,4056 LAYER Metal1 ;'}

test antenna-case-negative {a negative area stops the check} -body {
    lefview::macro [variant [case pfd] negative $fb_gate [string map {0.4056 -0.4056} $fb_gate]] vultar_pfd_1
} -returnCodes error -match glob -result {check_view: *negative.lef line 27: unreadable antenna area*}

test antenna-case-no-number {an area line without its number stops the check} -body {
    lefview::macro [variant [case pfd] no_number $fb_gate [string map {"0.4056 " ""} $fb_gate]] vultar_pfd_1
} -returnCodes error -match glob -result {check_view: *no_number.lef line 27: unreadable antenna area 'ANTENNAGATEAREA LAYER Metal1 ;'}

test antenna-case-outside-pin {an area in the OBS stops the check} -body {
    lefview::macro [variant [case pfd] outside "  OBS\n" "  OBS\n    ANTENNADIFFAREA 1.0 ;\n"] vultar_pfd_1
} -returnCodes error -match glob -result {check_view: *outside.lef line *: ANTENNADIFFAREA outside a pin}

test antenna-command {the command names a pin without its area and exits 1} -body {
    set gds [file join $root build gds vultar_pfd_1.gds]
    lassign [run_tool [info nameofexecutable] [file join $root lef check_view.tcl] [case no_gate] $gds vultar_pfd_1] code output
    list $code [message_line $output "vultar_pfd_1 antenna:"]
} -result {1 {vultar_pfd_1 antenna: input FB has no ANTENNAGATEAREA above zero}}

# WRITER

set small [lefout::parse [file join $cases lef_small.lef]]

test antenna-writer-parse {the writer reads Magic's areas for each pin} -body {
    dict get $small antenna
} -result {A {gate 0.120000} Y {diff 0.400000}}

test antenna-writer-form {areas are written as in the kit's cell LEF} -body {
    set text [lefout::macro vultar_binv_1 $small]
    regexp {PIN A\n(.*?)    PORT} $text -> a
    regexp {PIN Y\n(.*?)    PORT} $text -> y
    list $a $y
} -result {{    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.12 LAYER Metal1 ;
} {    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4 LAYER Metal1 ;
}}

test antenna-writer-read-back {the written macro passes the check} -body {
    set path [file join $scratch written.lef]
    set handle [open $path w]
    puts -nonewline $handle [lefout::macro vultar_binv_1 $small]
    close $handle
    set macro [lefview::macro $path vultar_binv_1]
    list [dict get $macro pins A antenna] [dict get $macro pins Y antenna] [lefview::check_antenna $macro {}]
} -result {{gate 0.12} {diff 0.4} {}}

test antenna-writer-no-gate {an input that reaches no gate stops the writer} -body {
    set parsed $small
    dict unset parsed antenna A
    lefout::macro vultar_binv_1 $parsed
} -returnCodes error -result {write_lef: vultar_binv_1: input A reaches no gate in the layout}

test antenna-writer-no-diff {an output that reaches gates but no diffusion stops the writer} -body {
    set parsed $small
    dict set parsed antenna Y {gate 0.100000}
    lefout::macro vultar_binv_1 $parsed
} -returnCodes error -result {write_lef: vultar_binv_1: output Y reaches no diffusion in the layout}

test antenna-writer-zero {an input whose gate area is zero stops the writer} -body {
    set parsed $small
    dict set parsed antenna A {gate 0.000000}
    lefout::macro vultar_binv_1 $parsed
} -returnCodes error -result {write_lef: vultar_binv_1: input A reaches no gate in the layout}

test antenna-writer-garbled {a garbled area in Magic's LEF stops the writer} -body {
    lefout::parse [variant [file join $cases lef_small.lef] small_garbled "ANTENNAGATEAREA 0.120000" "ANTENNAGATEAREA 0.12O000"]
} -returnCodes error -match glob -result {write_lef: *small_garbled.lef: unreadable line 'ANTENNAGATEAREA 0.12O000 ;'}

test antenna-writer-area {areas keep Magic's six decimals without trailing zeros} -body {
    lmap value {0.163800 2.432900 1.000000 10.500000 0.050050} {lefout::area $value}
} -result {0.1638 2.4329 1 10.5 0.05005}

# CLEANUP

file delete -force $scratch
cleanupTests
