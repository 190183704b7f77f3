package require tcltest 2.5
namespace import ::tcltest::*

# Stands in for sign-off's lef size item, which asks for a VDD rail across the
# whole width: the middle rail of a bipolar cell is cut over its emitters.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lef check_view.tcl]
source [file join $root tests support.tcl]

set lef [file join $root build lef vultar.lef]
set gds [file join $root build gds vultar_binv_1.gds]
set cell vultar_binv_1
set cases [file join $root tests cases]
set scratch [file join $root build tests lef_view]
file delete -force $scratch
file mkdir $scratch

# HELPERS

proc built_layout {} {
    global gds cell layout
    if {![info exists layout]} {
        if {![file exists $gds]} {
            error "$gds is missing; run make views first"
        }
        set layout [lefview::layout $gds $cell]
    }
    return $layout
}

# Layout of vultar_binv_1 that the cases were cut for, in um: boundary, Metal1
# on and beside the rail line, and emitter windows. The cases are checked
# against it rather than the build, so that they test the check alone.
set case_layout [lefview::rail_layout {0 0 18.24 7.56} {
    {0 3.56 5.17 4.00} {6.31 3.56 10.97 4.00} {12.11 3.56 18.24 4.00}
    {5.39 2.77 6.09 4.325} {11.19 2.77 11.89 4.325}
    {0.94 2.08 1.10 3.56} {0.94 4.00 1.10 5.48} {4.815 4.00 5.17 4.565} {4.815 4.565 6.665 4.805}
} {{5.705 3.105 5.775 4.005} {11.505 3.105 11.575 4.005}}]

# Problems of one check on the built LEF
proc built_problems {check} {
    lefview::check_$check [lefview::macro $::lef $::cell] [built_layout]
}

# Problems of one check on a case
proc problems {check path} {
    lefview::check_$check [lefview::macro $path $::cell] $::case_layout
}

# Checks that find a problem in a case
proc failing {path} {
    set macro [lefview::macro $path $::cell]
    set names {}
    foreach check $lefview::checks {
        if {[llength [lefview::check_$check $macro $::case_layout]]} {
            lappend names $check
        }
    }
    return $names
}

# A copy of a case with text replaced, each old text found exactly once
proc variant {case name args} {
    set handle [open [file join $::cases $case]]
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

proc case {name} {
    return [file join $::cases lef_view_$name.lef]
}

# BUILT LIBRARY

test lef-view-size {SIZE equals the layout's boundary and holds whole sites} -body {
    built_problems size
} -result {}

test lef-view-site {site, class and symmetry} -body {
    built_problems site
} -result {}

test lef-view-vdd-power {the VDD pin is USE POWER} -body {
    built_problems power
} -result {}

test lef-view-vdd-cover {the VDD pin holds exactly the layout's VDD Metal1 on the rail line} -body {
    built_problems vdd
} -result {}

test lef-view-obs-gap {every Metal1 OBS on the rail line lies within its emitter's gap} -body {
    built_problems obs
} -result {}

test lef-view-emitters {every emitter strip on the rail line lies under a Metal1 OBS} -body {
    built_problems emitters
} -result {}

test lef-view-rail-line {VDD pin and OBS together cover the rail line from edge to edge} -body {
    built_problems rail
} -result {}

test lef-view-vss {both VSS rails run the whole width} -body {
    built_problems vss
} -result {}

test lef-view-strips {the check finds both emitter strips, 0.70 um wide, on the built rail line} -body {
    lmap gap [dict get [built_layout] gaps] {
        lassign [lefview::hull [lindex $gap 2]] x1 x2
        expr {$x2 - $x1}
    }
} -result {700 700}

# BREAK CASES

test lef-view-case-exact {OBS exactly over each emitter's gap passes} -body {
    failing [case exact]
} -result {}

test lef-view-case-obs-past {OBS 0.01 um past the gap, on either side, fails} -body {
    problems obs [case obs_past]
} -result {{Metal1 OBS 5.160 to 6.310 on the rail line reaches past the emitter gap 5.170 to 6.310} {Metal1 OBS 10.970 to 12.120 on the rail line reaches past the emitter gap 10.970 to 12.110}}

test lef-view-case-obs-wide {OBS for a gap of 1.20 um each side of the emitter centre fails} -body {
    failing [case obs_wide]
} -result {obs}

test lef-view-case-rail-blocked {the whole rail line written as OBS fails} -body {
    list [failing [case rail_blocked]] [problems obs [case rail_blocked]]
} -result {{vdd obs} {{Metal1 OBS 0.000 to 18.240 on the rail line reaches past the emitter gap 5.170 to 6.310 and 10.970 to 12.110}}}

test lef-view-case-vdd-signal {VDD as USE SIGNAL fails} -body {
    list [failing [case vdd_signal]] [problems power [case vdd_signal]]
} -result {power {{the VDD pin is USE SIGNAL, not USE POWER}}}

test lef-view-case-vdd-no-use {VDD without USE fails} -body {
    failing [variant lef_view_exact.lef no_use "    USE POWER ;\n" ""]
} -result {power}

test lef-view-case-vdd-piece {a VDD pin without its middle rail piece fails} -body {
    list [failing [case vdd_piece]] [problems vdd [case vdd_piece]]
} -result {{vdd rail} {{VDD Metal1 of the layout on the rail line from 6.310 to 10.970 is not in the VDD pin}}}

test lef-view-case-vdd-short {a VDD rail piece 0.01 um short of the gap fails} -body {
    failing [variant lef_view_exact.lef vdd_short "RECT 0.000 3.560 5.170 4.000" "RECT 0.000 3.560 5.160 4.000"]
} -result {vdd rail}

test lef-view-case-vdd-across {a VDD pin across an emitter's gap fails} -body {
    set path [variant lef_view_exact.lef vdd_across "RECT 0.000 3.560 5.170 4.000" "RECT 0.000 3.560 6.310 4.000"]
    list [failing $path] [problems vdd $path]
} -result {vdd {{the VDD pin on the rail line from 5.170 to 6.310 has no VDD Metal1 under it}}}

test lef-view-case-emitter-bare {OBS 0.01 um short of an emitter strip fails} -body {
    set path [variant lef_view_exact.lef emitter_bare "RECT 5.170 3.560 6.310 4.000" "RECT 5.170 3.560 6.080 4.000"]
    list [failing $path] [problems emitters $path]
} -result {{emitters rail} {{emitter Metal1 from 6.080 to 6.090 on the rail line is not under a Metal1 OBS}}}

test lef-view-case-vss-short {a VSS rail 0.01 um short of the width fails} -body {
    failing [variant lef_view_exact.lef vss_short "RECT 0.000 7.340 18.240 7.780" "RECT 0.000 7.340 18.230 7.780"]
} -result {vss}

test lef-view-case-size {a SIZE 0.01 um off the boundary fails} -body {
    failing [variant lef_view_exact.lef size "SIZE 18.240 BY 7.560" "SIZE 18.250 BY 7.560"]
} -result {size}

test lef-view-case-symmetry {symmetry without Y fails} -body {
    failing [variant lef_view_exact.lef symmetry "SYMMETRY X Y ;" "SYMMETRY X ;"]
} -result {site}

# MISSING OR GARBLED INPUT

test lef-view-missing-lef {a missing LEF stops the check} -body {
    lefview::run [case absent] $gds $cell
} -returnCodes error -match glob -result {check_view: */lef_view_absent.lef is missing}

test lef-view-missing-macro {a LEF without the cell stops the check} -body {
    lefview::macro [case exact] vultar_binv_9
} -returnCodes error -match glob -result {check_view: */lef_view_exact.lef has no macro vultar_binv_9}

test lef-view-bad-rect {a RECT with a letter in a number stops the check} -body {
    lefview::macro [case bad_rect] $cell
} -returnCodes error -match glob -result {check_view: */lef_view_bad_rect.lef line 26: unreadable RECT 'RECT 0.000 3.560 5.17O 4.000 ;'}

test lef-view-short-rect {a RECT with three numbers stops the check} -body {
    lefview::macro [variant lef_view_exact.lef short_rect "RECT 12.110 3.560 18.240 4.000" "RECT 12.110 3.560 18.240"] $cell
} -returnCodes error -match glob -result {check_view: *short_rect.lef line *: unreadable RECT 'RECT 12.110 3.560 18.240 ;'}

test lef-view-rect-after-obs {a RECT after the END of the OBS stops the check} -body {
    lefview::macro [case rect_after_obs] $cell
} -returnCodes error -match glob -result {check_view: */lef_view_rect_after_obs.lef line 110: RECT outside a pin or OBS}

test lef-view-missing-gds {a missing GDS stops the check} -body {
    lefview::layout [file join $scratch absent.gds] $cell
} -returnCodes error -match glob -result {check_view: */absent.gds is missing}

test lef-view-missing-cell {a GDS without the cell stops the check} -body {
    built_layout
    lefview::layout $gds vultar_binv_9
} -returnCodes error -match glob -result {check_view: */vultar_binv_1.gds holds no cell vultar_binv_9}

# COMMAND LINE

test lef-view-command-break {the command names each problem and exits 1} -body {
    lassign [run_tool [info nameofexecutable] [file join $root lef check_view.tcl] [case vdd_signal] $gds $cell] code output
    list $code [message_line $output "$cell power:"]
} -result {1 {vultar_binv_1 power: the VDD pin is USE SIGNAL, not USE POWER}}

test lef-view-command-missing {the command exits 2 on a missing LEF} -body {
    lassign [run_tool [info nameofexecutable] [file join $root lef check_view.tcl] [case absent] $gds $cell] code output
    list $code [message_line $output check_view:]
} -match glob -result {2 {check_view: */lef_view_absent.lef is missing}}

cleanupTests
