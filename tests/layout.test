package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit [file join $pdk_root ihp-sg13g2]
set magic [list magic -dnull -noconsole -rcfile [file join $kit libs.tech magic ihp-sg13g2.magicrc]]
source [file join $root tests support.tcl]
set scratch [file join $root build tests layout]
file delete -force $scratch
file mkdir $scratch

source [file join $root tech template.tcl]

# HELPERS

proc need_views {} {
    global root
    foreach name {npn/npn13G2_nx1.gds npn/npn13G2_nx2.gds gds/vultar_binv_1.gds} {
        set path [file join $root build $name]
        if {![file exists $path]} {
            error "$path is missing; run make views before tclsh tests/all.tcl"
        }
    }
}

proc cell_gds {cell} {
    return [file join $::root build gds $cell.gds]
}

# Runs vultar::binv and vultar::write for one cell through layout/run.tcl
proc binv_run {cell parameters} {
    global root scratch magic
    set script [file join $scratch $cell.tcl]
    set handle [open $script w]
    puts $handle "source [list [file join $root layout binv.tcl]]"
    puts $handle "vultar::binv $cell $parameters"
    puts $handle "vultar::write $cell"
    close $handle
    return [run_tool {*}$magic [file join $root layout run.tcl] $script]
}

# Exit code, whether a GDS is left, and the layout: message
proc binv_bad {parameters} {
    file delete [cell_gds test_binv_bad]
    lassign [binv_run test_binv_bad $parameters] code output
    return [list $code [file exists [cell_gds test_binv_bad]] [message_line $output layout:]]
}

proc npn_run {args} {
    global root kit
    set options {}
    foreach definition $args {
        lappend options -rd $definition
    }
    return [run_tool env KLAYOUT_PATH=[file join $kit libs.tech klayout] \
        klayout -zz {*}$options -r [file join $root layout npn13g2.py]]
}

# Exit code, files left in an empty folder, and the npn13g2.py: message
proc npn_bad {args} {
    set folder [file join $::scratch npn_bad]
    file delete -force $folder
    file mkdir $folder
    lassign [npn_run {*}$args] code output
    set left [glob -nocomplain -tails -directory $folder *]
    return [list $code $left [message_line $output npn13g2.py:]]
}

# Top cell, emitter windows, contacts below and above the emitters
proc npn_summary {path} {
    lassign [gds_boxes $path 33 0] top emitters
    lassign [gds_boxes $path 6 0] top contacts
    set low [tcl::mathfunc::min {*}[lmap box $emitters {lindex $box 1}]]
    set high [tcl::mathfunc::max {*}[lmap box $emitters {lindex $box 3}]]
    set below 0
    set above 0
    foreach box $contacts {
        lassign $box x1 y1 x2 y2
        set centre [expr {($y1 + $y2) / 2.0}]
        if {$centre < $low} {incr below}
        if {$centre > $high} {incr above}
    }
    return [list $top [llength $emitters] $below $above]
}

# TEMPLATE

test template-site {the site is 0.48 um by 7.56 um, two rows high} -body {
    list $vultar::T(site_width) $vultar::T(height) $vultar::T(row_height)
} -result {0.48 7.56 3.78}

test template-rails {rails are 0.44 um wide at y = 0, 3.78 and 7.56} -body {
    list $vultar::T(rail_width) $vultar::T(vss_low_y) $vultar::T(vdd_y) $vultar::T(vss_high_y)
} -result {0.44 0.0 3.78 7.56}

test template-nwell {NWell spans 1.75 to 5.81 um} -body {
    list $vultar::T(nwell_low) $vultar::T(nwell_high)
} -result {1.75 5.81}

test template-site-lef {the site LEF has the template's size} -body {
    set handle [open [file join $root tech vultar_site.lef]]
    set text [read $handle]
    close $handle
    regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height
    expr {$width == $vultar::T(site_width) && $height == $vultar::T(height)}
} -result 1

test template-boundary {the built vultar_binv_1 has its prBoundary on whole sites} -setup {
    need_views
} -body {
    lassign [gds_boxes [cell_gds vultar_binv_1] 189 4] top boxes
    lassign [lindex $boxes 0] x1 y1 x2 y2
    set sites [expr {$x2 / $vultar::T(site_width)}]
    list $top [llength $boxes] $x1 $y1 $y2 [expr {abs($sites - round($sites)) < 1e-6}]
} -result {vultar_binv_1 1 0.000 0.000 7.560 1}

# GENERATOR PARAMETERS

test binv-nx-up-zero {nx_up = 0 stops the generator} -body {
    binv_bad {nx_up 0}
} -match glob -result {1 0 {*nx_up = 0 is outside 1..2*}}

test binv-nx-up-three {nx_up = 3 stops the generator} -body {
    binv_bad {nx_up 3}
} -match glob -result {1 0 {*nx_up = 3 is outside 1..2*}}

test binv-nx-down-word {nx_down = two stops the generator} -body {
    binv_bad {nx_down two}
} -match glob -result {1 0 {*nx_down = two is outside 1..2*}}

test binv-off-grid {a width off the 0.005 um grid stops the generator} -body {
    binv_bad {w_mp1 0.123}
} -match glob -result {1 0 {*w_mp1 = 0.123 um is off the 0.005 um grid*}}

test binv-narrow {a width under 0.15 um stops the generator} -body {
    binv_bad {w_mpf 0.10}
} -match glob -result {1 0 {*w_mpf = 0.10 um is under the kit's minimum width of 0.15 um*}}

test binv-row-limit {a width over its row limit stops the generator} -body {
    binv_bad {w_mn2 0.80}
} -match glob -result {1 0 {*w_mn2 = 0.80 um does not fit its row (at most 0.740 um)*}}

test binv-short {a length under 0.13 um stops the generator} -body {
    binv_bad {length 0.12}
} -match glob -result {1 0 {*length = 0.12 um is under the kit's minimum length of 0.13 um*}}

test binv-few-sites {too few sites stop the generator} -body {
    binv_bad {sites 10}
} -match glob -result {1 0 {*the devices need * sites, more than the 10 given*}}

test binv-unknown {an unknown parameter stops the generator} -body {
    binv_bad {w_gate 0.50}
} -match glob -result {1 0 {*unknown parameter w_gate*}}

test binv-defaults {default parameters write a GDS} -setup {
    need_views
    file delete [cell_gds test_binv_ok]
} -body {
    lassign [binv_run test_binv_ok {}] code output
    if {$code} {
        return [message_line $output layout:]
    }
    file exists [cell_gds test_binv_ok]
} -cleanup {
    file delete [cell_gds test_binv_ok]
} -result 1

test binv-row-edge {w_mn2 = 0.74 um fits its row} -setup {
    need_views
    file delete [cell_gds test_binv_edge]
} -body {
    lassign [binv_run test_binv_edge {w_mn2 0.74}] code output
    if {$code} {
        return [message_line $output layout:]
    }
    file exists [cell_gds test_binv_edge]
} -cleanup {
    file delete [cell_gds test_binv_edge]
} -result 1

# NPN13G2 PCELL

test npn-three {nx = 3 is refused} -body {
    npn_bad nx=3 out=[file join $scratch npn_bad npn.gds]
} -match glob -result {1 {} {*nx = 3 is outside 1..2*}}

test npn-zero {nx = 0 is refused} -body {
    npn_bad nx=0 out=[file join $scratch npn_bad npn.gds]
} -match glob -result {1 {} {*nx = 0 is outside 1..2*}}

test npn-word {a non-number nx is refused} -body {
    npn_bad nx=two out=[file join $scratch npn_bad npn.gds]
} -match glob -result {1 {} {*nx must be a whole number*}}

test npn-no-out {a run without out= is refused} -body {
    npn_bad nx=1
} -match glob -result {1 {} {*no output file given*}}

test npn-one {nx = 1 gives one emitter with one contact below and one above} -body {
    set out [file join $scratch npn_one npn13G2_nx1.gds]
    lassign [npn_run nx=1 out=$out] code output
    if {$code} {
        return [message_line $output npn13g2.py:]
    }
    npn_summary $out
} -result {npn13G2_nx1 1 1 1}

test npn-two {nx = 2 gives two emitter windows} -body {
    set out [file join $scratch npn_two npn13G2_nx2.gds]
    lassign [npn_run nx=2 out=$out] code output
    if {$code} {
        return [message_line $output npn13g2.py:]
    }
    lrange [npn_summary $out] 0 1
} -result {npn13G2_nx2 2}

# CLEANUP

file delete -force $scratch [cell_gds test_binv_bad]
cleanupTests
