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
source [file join $root layout magic_log.tcl]

# HELPERS

proc need_views {} {
    global root
    foreach name {npn/npn13G2_nx1_1.gds npn/npn13G2_nx2_1.gds npn/npn13G2_nx1_2.gds npn/npn13G2_nx2_2.gds
            npn/rppd_w1p80_l0p50.gds gds/vultar_binv_1.gds} {
        set path [file join $root build $name]
        if {![file exists $path]} {
            error "$path is missing; run make views before tclsh tests/all.tcl"
        }
    }
}

# Builds the PCell GDS files a test places, by their names under build/npn
proc need_pcells {args} {
    global root
    lassign [run_tool make -C $root {*}[lmap name $args {file join build npn $name.gds}]] code output
    if {$code} {
        error "make could not build the PCells [join $args {, }]:\n$output"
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
    puts $handle "vultar::finish $cell"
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
    set temporary [file join $::scratch npn_tmp]
    file mkdir $temporary
    return [run_tool env KLAYOUT_PATH=[file join $kit libs.tech klayout] TMPDIR=$temporary \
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

proc rppd_run {args} {
    global root kit
    set options {}
    foreach definition $args {
        lappend options -rd $definition
    }
    set temporary [file join $::scratch rppd_tmp]
    file mkdir $temporary
    return [run_tool env KLAYOUT_PATH=[file join $kit libs.tech klayout] TMPDIR=$temporary \
        klayout -zz {*}$options -r [file join $root layout rppd.py]]
}

# Exit code, files left in an empty folder, and the rppd.py: message
proc rppd_bad {args} {
    set folder [file join $::scratch rppd_bad]
    file delete -force $folder
    file mkdir $folder
    lassign [rppd_run {*}$args] code output
    set left [glob -nocomplain -tails -directory $folder *]
    return [list $code $left [message_line $output rppd.py:]]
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

# Top cell and the distances between neighbouring emitter windows
proc npn_gaps {path} {
    lassign [gds_boxes $path 33 0] top windows
    set lefts [lsort -real [lmap box $windows {lindex $box 0}]]
    set gaps {}
    foreach left [lrange $lefts 0 end-1] right [lrange $lefts 1 end] {
        lappend gaps [format %.3f [expr {$right - $left}]]
    }
    return [list $top $gaps]
}

# Top cell, layers drawn, poly width, body length, and the gap between the two metal rows
proc rppd_summary {path} {
    set drawn {}
    foreach layer {5 6 8 14 28 52 111 128} {
        lassign [gds_boxes $path $layer 0] top boxes
        if {[llength $boxes]} {
            lappend drawn $layer
        }
    }
    lassign [gds_boxes $path 5 0] top poly
    set width [expr {[tcl::mathfunc::max {*}[lmap box $poly {lindex $box 2}]] \
        - [tcl::mathfunc::min {*}[lmap box $poly {lindex $box 0}]]}]
    lassign [lindex [lindex [gds_boxes $path 128 0] 1] 0] x1 y1 x2 y2
    set length [expr {$y2 - $y1}]
    lassign [gds_boxes $path 8 0] top metal
    set rows [lsort -real -index 1 $metal]
    set gap [expr {[lindex $rows end 1] - [lindex $rows 0 3]}]
    return [list $top $drawn [llength $metal] [format %.3f $width] [format %.3f $length] [format %.3f $gap]]
}

# Copy of the sources and the built PCell GDS, for runs of make that must fail
proc project_copy {name} {
    global root scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder [file join $folder build]
    foreach item {Makefile packages.txt tech layout cells lef} {
        file copy [file join $root $item] $folder
    }
    file copy [file join $root build npn] [file join $folder build]
    set past [expr {[clock seconds] - 3600}]
    foreach item [concat [glob [file join $folder Makefile]] [glob [file join $folder * *]]] {
        if {[file isfile $item]} {
            file mtime $item $past
        }
    }

    # The PCell GDS stays newer than its sources, however old the build is
    foreach item [glob [file join $folder build npn *.gds]] {
        file mtime $item [expr {$past + 1}]
    }
    return $folder
}

# Exit code, whether a GDS or LEF is left, and the lines that name an error
proc make_views {folder args} {
    lassign [run_tool make -C $folder views {*}$args] code output
    set left [expr {[file exists [file join $folder build gds vultar_binv_1.gds]] \
        || [file exists [file join $folder build lef vultar.lef]]}]
    return [list $code $left $output]
}

proc log_case {name text} {
    set path [file join $::scratch $name.log]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set clean_log "Magic 8.3 revision 629 - Compiled on Thu Jan  1 00:00:01 UTC 1970.
Loading \"layout/run.tcl\" from command line.
Warning: Calma reading is not undoable!  I hope that's OK.
CIF file read warning: CIF style sg13g2(): units rescaled by factor of 5 / 1
magic drc: 0 errors in vultar_binv_1
   Generating output for cell vultar_binv_1
"

# TEMPLATE

test template-rails {the built cell has both VSS rails across its width and VDD pieces reaching both edges} -setup {
    need_views
} -body {
    set half [expr {$vultar::T(rail_width) / 2.0}]
    lassign [gds_boxes [cell_gds vultar_binv_1] 189 4] top boundary
    set width [format %.3f [lindex $boundary 0 2]]
    lassign [gds_boxes [cell_gds vultar_binv_1] 8 0] top metal
    set found {}
    foreach y [list $vultar::T(vss_low_y) $vultar::T(vdd_y) $vultar::T(vss_high_y)] {
        set low [format %.3f [expr {$y - $half}]]
        set high [format %.3f [expr {$y + $half}]]
        set left 0
        set right 0
        foreach box $metal {
            lassign $box x1 y1 x2 y2
            if {$y1 eq $low && $y2 eq $high} {
                if {$x1 eq "0.000"} {incr left}
                if {$x2 eq $width} {incr right}
            }
        }
        lappend found $left $right
    }
    set found
} -result {1 1 1 1 1 1}

test template-nwell {the built cell's NWell spans the template's band and overhangs both side edges} -setup {
    need_views
} -body {
    lassign [gds_boxes [cell_gds vultar_binv_1] 189 4] top boundary
    set width [lindex $boundary 0 2]
    lassign [gds_boxes [cell_gds vultar_binv_1] 31 0] top wells
    set edges {}
    foreach box $wells {
        lassign $box x1 y1 x2 y2
        lappend edges [expr {$y1 == $vultar::T(nwell_low) && $y2 == $vultar::T(nwell_high)}] \
            [expr {abs($x1 + $vultar::T(nwell_overhang)) < 1e-6 || abs($x2 - $width - $vultar::T(nwell_overhang)) < 1e-6}]
    }
    set edges
} -result {1 1 1 1}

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
} -match glob -result {1 0 {*nx_up = 0 is outside 1..4*}}

test binv-nx-up-five {nx_up = 5 stops the generator} -body {
    binv_bad {nx_up 5}
} -match glob -result {1 0 {*nx_up = 5 is outside 1..4*}}

test binv-nx-down-word {nx_down = two stops the generator} -body {
    binv_bad {nx_down two}
} -match glob -result {1 0 {*nx_down = two is outside 1..4*}}

test binv-off-grid {a width off the 0.005 um grid stops the generator} -body {
    binv_bad {w_mp1 0.123}
} -match glob -result {1 0 {*w_mp1 = 0.123 um is off the 0.005 um grid*}}

test binv-narrow {a width under 0.30 um stops the generator} -body {
    binv_bad {w_mpf 0.10}
} -match glob -result {1 0 {*w_mpf = 0.10 um is under 0.30 um, the least diffusion that holds a contact*}}

test binv-short {a length under 0.13 um stops the generator} -body {
    binv_bad {length 0.12}
} -match glob -result {1 0 {*length = 0.12 um is under the kit's minimum length of 0.13 um*}}

test binv-resistor-narrow {w_re just under the rppd minimum of 0.5 um stops the generator} -body {
    binv_bad {w_re 0.495}
} -match glob -result {1 0 {*w_re = 0.495 um is under the rppd minimum of 0.50 um*}}

test binv-resistor-long {l_re just past 0.72 um, where the upper head would crowd the middle rail, stops the generator} -body {
    binv_bad {l_re 0.725}
} -match glob -result {1 0 {*l_re = 0.725 um does not fit under the middle rail (at most 0.72 um)*}}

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

test binv-fold {w_mn2 = 0.80 um, past its row, is folded and gives a GDS clean in Magic's DRC} -setup {
    need_views
    file delete [cell_gds test_binv_fold]
} -body {
    lassign [binv_run test_binv_fold {w_mn2 0.80}] code output
    list $code [file exists [cell_gds test_binv_fold]] [message_line $output "magic drc: 0 errors"]
} -cleanup {
    file delete [cell_gds test_binv_fold]
} -result {0 1 {magic drc: 0 errors in test_binv_fold}}

# 0.745 um is 149 grid steps, a prime, and too wide for one finger
test binv-no-split {w_mnf = 0.745 um, which no finger count splits on the grid, stops the generator} -body {
    binv_bad {w_mnf 0.745}
} -match glob -result {1 0 {*w_mpf and w_mnf: no finger count from 2 splits 0.440 and 0.745 um into fingers on the 0.005 um grid*}}

# MAGIC ERRORS

test binv-nx-up-two {nx_up = 2 gives a GDS clean in Magic's DRC} -setup {
    need_views
    need_pcells npn13G2_nx2_1 rppd_w3p60_l0p50
    file delete [cell_gds test_binv_up]
} -body {
    lassign [binv_run test_binv_up {nx_up 2}] code output
    list $code [file exists [cell_gds test_binv_up]] [message_line $output "magic drc: 0 errors"]
} -cleanup {
    file delete [cell_gds test_binv_up]
} -result {0 1 {magic drc: 0 errors in test_binv_up}}

test binv-nx-down-two {nx_down = 2 gives a GDS clean in Magic's DRC} -setup {
    need_views
    need_pcells npn13G2_nx1_2 rppd_w3p60_l0p50
    file delete [cell_gds test_binv_down]
} -body {
    lassign [binv_run test_binv_down {nx_down 2}] code output
    list $code [file exists [cell_gds test_binv_down]] [message_line $output "magic drc: 0 errors"]
} -cleanup {
    file delete [cell_gds test_binv_down]
} -result {0 1 {magic drc: 0 errors in test_binv_down}}

test magic-drc-sliver {a Metal1 sliver under M1.a stops vultar::finish and leaves no GDS} -setup {
    file delete [cell_gds test_drc_sliver]
} -body {
    lassign [run_tool {*}$magic [file join $root layout run.tcl] [file join $root tests cases drc_metal1_sliver.tcl]] code output
    list $code [file exists [cell_gds test_drc_sliver]] [message_line $output layout:]
} -cleanup {
    file delete [cell_gds test_drc_sliver]
} -match glob -result {1 0 {layout: *drc_metal1_sliver.tcl: magic drc: 1 errors in test_drc_sliver, so no GDS was written}}

# Exit code and layout: line of vultar::mos_frame on a cell 4.80 um wide with
# one PMOS diffusion the given gap from its right edge
proc frame_gap {gap} {
    global root scratch magic
    set script [file join $scratch frame_gap.tcl]
    set handle [open $script w]
    puts $handle "source [list [file join $root layout mos.tcl]]"
    puts $handle "vultar::mos_start test_frame_gap"
    puts $handle "vultar::mos_frame 4.80 pmos {{1.00 2.06 [expr {4.80 - $gap}] 2.90}} vdd_index 1 vss_index 2"
    close $handle
    lassign [run_tool {*}$magic [file join $root layout run.tcl] $script] code output
    return [list $code [message_line $output layout:]]
}

test mos-frame-psd-band {a PMOS diffusion just under psd_clear from a side edge, and not stretched, stops the frame} -body {
    frame_gap 0.645
} -match glob -result {1 {*a PMOS diffusion 0.645 um from a side edge is neither stretched to it (under 0.56 um) nor 0.65 um clear of it (pSD.b)*}}

test mos-frame-psd-clear {a PMOS diffusion psd_clear from a side edge, or just under psd_stretch, is drawn} -body {
    list [lindex [frame_gap 0.65] 0] [lindex [frame_gap 0.555] 0]
} -result {0 0}

# Exit code and layout: line of vultar::capstack with the given parameters
proc capstack_run {parameters} {
    global root scratch magic
    set script [file join $scratch capstack.tcl]
    set handle [open $script w]
    puts $handle "source [list [file join $root layout mos.tcl]]"
    puts $handle "vultar::mos_start test_capstack"
    puts $handle "vultar::capstack $parameters"
    close $handle
    lassign [run_tool {*}$magic [file join $root layout run.tcl] $script] code output
    return [list $code [message_line $output layout:]]
}

test capstack-widest {a strip of 0.58 um is drawn, and one just wider stops the generator} -body {
    list [lindex [capstack_run {weights {1 2} w 0.58}] 0] [capstack_run {weights {1 2} w 0.585}]
} -match glob -result {0 {1 {*vultar::capstack: w = 0.585 um does not fit its row (at most 0.580 um)*}}}

test capstack-weights {a weight of no units, a word and no weights stop the generator} -body {
    list [capstack_run {weights {1 0}}] [capstack_run {weights {1 two}}] [capstack_run {weights {}}]
} -match glob -result {{1 {*weight 0 is not a whole number of units*}} {1 {*weight two is not a whole number of units*}} {1 {*weights is empty*}}}

test magic-truncated-npn {a truncated npn13G2 GDS stops make views and leaves no GDS or LEF} -setup {
    need_views
    set folder [project_copy truncated]
} -body {
    set path [file join $folder build npn npn13G2_nx1_1.gds]
    set handle [open $path rb]
    set head [read $handle 200]
    close $handle
    set handle [open $path wb]
    puts -nonewline $handle $head
    close $handle
    lassign [make_views $folder] code left output
    list [expr {$code != 0}] $left [string match "*Unexpected EOF*" $output]
} -result {1 0 1}

test magic-nokit {a kit folder named nokit stops make views, and the right kit then builds} -setup {
    need_views
    set folder [project_copy nokit]
} -body {
    # An empty kit folder passes the tool check and leaves Magic without the kit's tech
    file mkdir [file join $folder nokit ihp-sg13g2]
    lassign [make_views $folder PDK_ROOT=[file join $folder nokit]] code left output
    set first [list [expr {$code != 0}] $left [string match "*not ihp-sg13g2*" $output]]
    lassign [make_views $folder] code left output
    set gds [file join $folder build gds vultar_binv_1.gds]
    list {*}$first $code [expr {[file exists $gds] && [file size $gds] > 0}]
} -result {1 0 1 0 1}

test magic-nokit-missing {a kit root without ihp-sg13g2 stops make views at the tool check} -setup {
    need_views
    set folder [project_copy nokit_missing]
} -body {
    lassign [make_views $folder PDK_ROOT=[file join $folder nokit]] code left output
    list [expr {$code != 0}] $left [string match "*tools: the ihp-sg13g2 kit is missing under*nokit*" $output]
} -result {1 0 1}

# MAGIC LOG

test magic-log-clean {a log without errors passes} -body {
    magic_log::problems [log_case clean $clean_log]
} -result {}

test magic-log-eof {a truncated GDS read is an error} -body {
    magic_log::problems [log_case eof "$clean_log\nError while reading cell \"npn13G2_nx1_1\" (byte position 200): Unexpected EOF.\n"]
} -result {{Error while reading cell "npn13G2_nx1_1" (byte position 200): Unexpected EOF.}}

test magic-log-layer {an unknown layer is an error} -body {
    magic_log::problems [log_case layer "$clean_log\nUnrecognized layer: pdiff\n"]
} -result {{Unrecognized layer: pdiff}}

test magic-log-feedback {a CIF conflict reported as feedback is an error} -body {
    magic_log::problems [log_case feedback "$clean_log\n2 problems occurred.  See feedback entries.\n"]
} -result {{2 problems occurred.  See feedback entries.}}

test magic-log-one-drc {one error in Magic's DRC is an error} -body {
    magic_log::problems [log_case one_drc [string map {"0 errors" "1 errors"} $clean_log]]
} -result {{magic drc: 1 errors in vultar_binv_1}}

test magic-log-missing {a missing log fails} -body {
    magic_log::problems [file join $scratch no_such.log]
} -returnCodes error -match glob -result {magic log *no_such.log is missing}

test magic-log-empty {a log without Magic's banner fails} -body {
    magic_log::problems [log_case empty ""]
} -returnCodes error -match glob -result {*has no Magic banner*}

test magic-log-script {the script exits 1 on a log with an error} -body {
    set path [log_case script "$clean_log\nCalma output error:  Structure end definition not found\n"]
    lindex [run_tool tclsh [file join $root layout magic_log.tcl] $path] 0
} -result 1

# NPN13G2 PCELL

test npn-five {nx = 5 is refused} -body {
    npn_bad nx=5 out=[file join $scratch npn_bad npn.gds]
} -match glob -result {1 {} {*nx = 5 is outside 1..4*}}

test npn-zero {nx = 0 is refused} -body {
    npn_bad nx=0 out=[file join $scratch npn_bad npn.gds]
} -match glob -result {1 {} {*nx = 0 is outside 1..4*}}

test npn-word {a non-number nx is refused} -body {
    npn_bad nx=two out=[file join $scratch npn_bad npn.gds]
} -match glob -result {1 {} {*nx must be whole numbers separated by commas*}}

test npn-list-word {a list with a non-number is refused} -body {
    npn_bad nx=1,x out=[file join $scratch npn_bad npn.gds]
} -match glob -result {1 {} {*nx must be whole numbers separated by commas*}}

test npn-list-five {a list with nx = 5 is refused} -body {
    npn_bad nx=1,5 out=[file join $scratch npn_bad npn.gds]
} -match glob -result {1 {} {*nx = 5 is outside 1..4*}}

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

test npn-pair {nx = 1,2 places the second device's first emitter one pitch from the first device's} -body {
    set out [file join $scratch npn_pair npn13G2_nx1_2.gds]
    lassign [npn_run nx=1,2 out=$out] code output
    if {$code} {
        return [message_line $output npn13g2.py:]
    }
    lassign [gds_boxes $out 33 0] top windows
    set lefts [lsort -real [lmap box $windows {lindex $box 0}]]
    list $top [llength $windows] [format %.3f [expr {[lindex $lefts 1] - [lindex $lefts 0]}]] \
        [format %.3f [expr {[lindex $lefts 2] - [lindex $lefts 1]}]]
} -result [list npn13G2_nx1_2 3 [format %.3f $vultar::T(npn_pitch_x)] [format %.3f $vultar::T(npn_nx_step)]]

set step [format %.3f $vultar::T(npn_nx_step)]
set pitch [format %.3f $vultar::T(npn_pitch_x)]

test npn-four {nx = 4 gives four emitter windows} -body {
    set out [file join $scratch npn_four npn13G2_nx4.gds]
    lassign [npn_run nx=4 out=$out] code output
    if {$code} {
        return [message_line $output npn13g2.py:]
    }
    lrange [npn_summary $out] 0 1
} -result {npn13G2_nx4 4}

test npn-pair-four {nx = 4,4 places the second device's first emitter one pitch after the first device's last} -body {
    set out [file join $scratch npn_pair_four npn13G2_nx4_4.gds]
    lassign [npn_run nx=4,4 out=$out] code output
    if {$code} {
        return [message_line $output npn13g2.py:]
    }
    npn_gaps $out
} -result [list npn13G2_nx4_4 [list $step $step $step $pitch $step $step $step]]

test npn-pair-one-four {nx = 1,4 places the second device's first emitter one pitch after the first device's} -body {
    set out [file join $scratch npn_pair_one_four npn13G2_nx1_4.gds]
    lassign [npn_run nx=1,4 out=$out] code output
    if {$code} {
        return [message_line $output npn13g2.py:]
    }
    npn_gaps $out
} -result [list npn13G2_nx1_4 [list $pitch $step $step $step]]

# RPPD PCELL

test rppd-narrow {w under the kit's minimum is refused} -body {
    rppd_bad w=0.45 l=0.5 out=[file join $scratch rppd_bad rppd.gds]
} -result {1 {} {rppd.py: w = 0.45 um is under the kit's minimum of 0.50 um}}

test rppd-short {l under the kit's minimum is refused} -body {
    rppd_bad w=1.8 l=0.495 out=[file join $scratch rppd_bad rppd.gds]
} -result {1 {} {rppd.py: l = 0.495 um is under the kit's minimum of 0.50 um}}

test rppd-grid-width {w off the 0.005 um grid is refused} -body {
    rppd_bad w=1.802 l=0.5 out=[file join $scratch rppd_bad rppd.gds]
} -result {1 {} {rppd.py: w = 1.802 um is off the 0.005 um grid}}

test rppd-grid-length {l off the 0.005 um grid is refused} -body {
    rppd_bad w=1.8 l=0.5001 out=[file join $scratch rppd_bad rppd.gds]
} -result {1 {} {rppd.py: l = 0.5001 um is off the 0.005 um grid}}

test rppd-word {a non-number w is refused} -body {
    rppd_bad w=wide l=0.5 out=[file join $scratch rppd_bad rppd.gds]
} -result {1 {} {rppd.py: w = 'wide' is not a number in um}}

test rppd-no-out {a run without out= is refused} -body {
    rppd_bad w=1.8 l=0.5
} -result {1 {} {rppd.py: no output file given (-rd out=...)}}

# The metal of each contact row stops 0.13 um outside the resistor body in the
# kit's PCell (contact 0.2 um from the body, metal 0.07 um over the contact).
test rppd-binv {w = 1.8, l = 0.5 gives the resistor's layers, the poly w wide and the metal rows l + 0.26 apart} -body {
    set out [file join $scratch rppd_binv rppd.gds]
    lassign [rppd_run w=1.8 l=0.5 out=$out] code output
    if {$code} {
        return [message_line $output rppd.py:]
    }
    rppd_summary $out
} -result {rppd_w1p80_l0p50 {5 6 8 14 28 52 111 128} 2 1.800 0.500 0.760}

test rppd-long {w = 7.2, l = 2.0 gives the poly w wide and the metal rows l + 0.26 apart} -body {
    set out [file join $scratch rppd_long rppd.gds]
    lassign [rppd_run w=7.2 l=2 out=$out] code output
    if {$code} {
        return [message_line $output rppd.py:]
    }
    rppd_summary $out
} -result {rppd_w7p20_l2p00 {5 6 8 14 28 52 111 128} 2 7.200 2.000 2.260}

# CLEANUP

file delete -force $scratch [cell_gds test_binv_bad]
cleanupTests
