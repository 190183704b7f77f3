package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests support.tcl]
source [file join $root doc cells drive.tcl]
source [file join $root doc cells figures.tcl]
set script [file join $root doc cells drive.tcl]
set schematic [file join $root cells vultar_binv_1 vultar_binv_1.spice]
set scratch [file join $root build tests drive]
set outputs {vultar_binv_1_collector.rst vultar_binv_1_collector.png vultar_binv_1_drive.rst}
file delete -force $scratch
file mkdir $scratch

# The kit's .spiceinit reads PDK_ROOT from the environment of ngspice
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

proc write_case {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc read_case {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Exit code, merged output and the outputs written, of the script run with
# an optional stand-in for ngspice
proc run_script {out fake args} {
    file delete -force $out
    set path $::env(PATH)
    if {$fake ne ""} {
        set folder [file join $::scratch fake_bin]
        file mkdir $folder
        set handle [open [file join $folder ngspice] w]
        puts $handle "#!/bin/sh\n$fake"
        close $handle
        file attributes [file join $folder ngspice] -permissions 0755
        set path $folder:$path
    }
    lassign [run_tool env PATH=$path [info nameofexecutable] $::script {*}$args $out] code output
    set output [regsub {\nchild process exited abnormally$} $output {}]
    set written [lmap name $::outputs {file exists [file join $out $name]}]
    return [list $code $output $written]
}

# Points of one run as char::batch_points gives them, collector currents in mA
proc point {q1_rise q2_rise q1_fall q2_fall} {
    return [dict create edge1 [dict create collector [dict create xq1 $q1_rise xq2 $q2_rise]] \
        edge2 [dict create collector [dict create xq1 $q1_fall xq2 $q2_fall]]]
}

# BAD INPUT
test bad-1 {a missing netlist fails and writes nothing} -body {
    lassign [run_script [file join $scratch bad1] "" [file join $scratch none.spice]] code output written
    list $code $written [string match "drive: *none.spice is missing" $output]
} -result {1 {0 0 0} 1}

test bad-2 {a garbled ngspice log fails, names its run and writes nothing} -body {
    lassign [run_script [file join $scratch bad2] "echo 'point load=1e-14 start=0.0.1'" $schematic] code output written
    list $code $written [string match "drive: spice: unreadable figure 'start=0.0.1'*(see */build/drive/runs/*/run.log)" $output]
} -result {1 {0 0 0} 1}

test bad-3 {a log without its result lines fails and writes nothing} -body {
    lassign [run_script [file join $scratch bad3] "echo 'Note: Simulation executed from .control section'" \
        $schematic] code output written
    list $code $written [string match "drive: 0 results for 4 loads*" $output]
} -result {1 {0 0 0} 1}

# A supply table as doc/cells/figures.tcl writes it, every figure of a
# corner given, the typical corner's peaks apart
proc supply_case {name {changes {}}} {
    set results {}
    foreach corner $figures::corners {
        set values {}
        foreach figure $figures::supply_needed {
            dict set values $figure 0.5
        }
        if {$corner eq "typ_1p20V_25C"} {
            set values [dict merge $values {ipeak_vdd_ma 1.234 ipeak_vss_ma 5.678 buf8_ipeak_vdd_ma 2.5
                buf8_ipeak_vss_ma 2.25 buf16_ipeak_vdd_ma 4.5 buf16_ipeak_vss_ma 4.75}]
        }
        dict set results $corner $values
    }
    return [write_case $name [string map $changes [figures::supply_table vultar_binv_1 supply_binv $results 0.0761]]]
}

test bad-4 {a garbled supply table fails before any run and writes nothing} -body {
    set supply [supply_case garbled_supply.rst {"     - 1.23, 5.68" "     - 1.2.3, 5.68"}]
    lassign [run_script [file join $scratch bad4] "exit 1" -supply $supply $schematic] code output written
    list $code $written $output
} -match glob -result {1 {0 0 0} {drive: *garbled_supply.rst: unreadable '1.2.3, 5.68' under 'Peak VDD, VSS current (mA)' at typ_1p20V_25C}}

test bad-5 {Q1 and Q2 swapped in the netlist fail before any run} -body {
    set text [string map {"XQ1 VDD b1 Y" "XQ1 Y b1 VSS" "XQ2 Y b2 VSS" "XQ2 VDD b2 Y"} \
        [read_case [file join $root tests cases char_netlist.sp]]]
    drive::check_bipolars [write_case swapped.sp $text]
} -returnCodes error -match glob -result {drive: XQ1 of vultar_binv_1 in *swapped.sp has its collector on y, but Q1 pulls Y up from VDD (collector on VDD)}

test bad-6 {a netlist without XQ2 fails} -body {
    set text [string map {"XQ2 Y b2 VSS VSS NPN13G2 Nx=1" ""} [read_case [file join $root tests cases char_netlist.sp]]]
    drive::check_bipolars [write_case no_q2.sp $text]
} -returnCodes error -match glob -result {drive: vultar_binv_1 in *no_q2.sp has no npn13G2 named XQ2, which the collector probes need}

test bad-7 {a LEF without the macro, and one with a garbled SIZE, fail} -body {
    set good [write_case one_macro.lef "MACRO vultar_binv_1\n  SIZE 18.24 BY 7.56 ;\nEND vultar_binv_1\n"]
    set lef [write_case garbled.lef "MACRO vultar_binv_1\n  SIZE 18.24 BY 7.5.6 ;\nEND vultar_binv_1\n"]
    list [catch {drive::area $good sg13g2_buf_8} message] $message [catch {drive::area $lef vultar_binv_1} message] $message
} -match glob -result {1 {drive: *one_macro.lef has no SIZE of MACRO sg13g2_buf_8} 1 {drive: *garbled.lef: unreadable SIZE of vultar_binv_1: SIZE 18.24 BY 7.5.6 ;}}

# GREATEST CURRENT
test greatest-1 {the greatest is picked with unequal values in both orders} -body {
    list [drive::greatest {1.25 3.75}] [drive::greatest {3.75 1.25}]
} -result {3.75 3.75}

test greatest-2 {each bipolar takes its own greatest over both inputs and both edges, in either order} -body {
    set fast [list [point 0.4 1.1 0.2 3.2]]
    set slow [list [point 2.6 1.3 0.1 0.9]]
    list [drive::peaks [list $fast $slow] {0.01}] [drive::peaks [list $slow $fast] {0.01}]
} -result {{{xq1 2.6 xq2 3.2}} {{xq1 2.6 xq2 3.2}}}

# RATING
test rating-1 {a current just past 3.5 mA is flagged, one at the rating is not} -body {
    list [drive::current_text 3.5] [drive::current_text 3.5001] [drive::current_text 3.4999]
} -result {3.500 {3.500 (over)} 3.500}

test rating-2 {the flag stands under the bipolar and corner that exceeds the rating} -body {
    set peaks {}
    foreach corner [corners::names] {
        dict set peaks $corner [list [dict create xq1 1.0 xq2 2.0]]
    }
    dict set peaks fast_1p32V_m40C [list [dict create xq1 1.0 xq2 3.51]]
    set lines [split [drive::collector_table $peaks {2.0} "make drive at commit 0000000" "schematic netlist x.spice"] \n]
    lrange $lines end-6 end-1
} -result {{     - 1.000} {     - 2.000} {     - 1.000} {     - 2.000} {     - 1.000} {     - 3.510 (over)}}

test table-1 {rise comes before fall, and each cell keeps its own row and supply figures} -body {
    set figures {}
    set areas {}
    set currents {}
    set index 0
    foreach name {vultar_binv_1 sg13g2_buf_8 sg13g2_buf_16} {
        incr index
        foreach load {0.3 1.0} {
            dict set figures $name $load [dict create rise_delay 0.$index fall_delay 0.0$index \
                rise_transition 0.2$index fall_transition 0.02$index]
        }
        dict set areas $name $index
        dict set currents $name [list $index.5 $index.25]
    }
    set supply [dict create currents $currents load 76.1 run "signoff sim of 2026-12-19"]
    set lines [split [drive::drive_table $figures $areas $supply "make drive at commit 0000000" "schematic netlist x.spice" \
        lef/vultar.lef "Check."] \n]
    set first [lsearch -exact $lines "   * - sg13g2_buf_8"]
    lrange $lines $first [expr {$first + 6}]
} -result {{   * - sg13g2_buf_8} {     - 2.00} {     - 0.2000, 0.0200} {     - 0.2200, 0.0220} {     - 0.2000, 0.0200} {     - 0.2200, 0.0220} {     - 2.5, 2.25}}

# SOURCES OF THE TABLE
test supply-1 {the supply table gives each cell's VDD and VSS peaks at the typical corner, and its run} -body {
    set supply [drive::supply_figures [supply_case supply.rst] typ_1p20V_25C]
    list [dict get $supply currents] [dict get $supply load] [string match "signoff sim signoff/vultar.toml supply_binv of ????-??-??" \
        [dict get $supply run]]
} -result {{vultar_binv_1 {1.23 5.68} sg13g2_buf_8 {2.50 2.25} sg13g2_buf_16 {4.50 4.75}} 76.1 1}

test supply-2 {a table without the typical corner's row fails} -body {
    drive::supply_figures [supply_case no_row.rst {"* - typ_1p20V_25C" "* - typ_1p21V_25C"}] typ_1p20V_25C
} -returnCodes error -match glob -result {drive: *no_row.rst has no row of typ_1p20V_25C}

test area-1 {areas are width times height of the LEF's SIZE} -body {
    list [format %.4f [drive::area [file join $root lef vultar.lef] vultar_binv_1]] \
        [format %.4f [drive::area [file join [spice::kit] libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef] sg13g2_buf_8]]
} -result [list [format %.4f [expr {[lindex [dict get [liberty::lef_sizes [file join $root lef vultar.lef]] vultar_binv_1] 0] * 7.56}]] \
    [format %.4f [expr {6.24 * 3.78}]]]

test run-1 {the caption names the make target, the commit and the kind of netlist} -body {
    set hash [exec git -C $root rev-parse --short HEAD]
    list [string match "make drive at commit $hash*" [drive::run_text drive {}]] \
        [drive::netlist_name [file join $root build extracted vultar_binv_1.spice]] \
        [drive::netlist_name $schematic]
} -result {1 {extracted netlist build/extracted/vultar_binv_1.spice} {schematic netlist cells/vultar_binv_1/vultar_binv_1.spice}}

test wave-1 {the input is the characteriser's} -body {
    set setup [char::arc_setup [char::setup vultar_binv_1 $schematic A Y typ_1p20V_25C] Y negative_unate]
    set text [lindex [char::timing_deck $setup A {} 0.05 {0.3 1.0}] 0]
    regexp -line {^VIN A 0 (.*)$} $text all expected
    expr {[dict get [drive::input_wave 1.2 0.05 1.0 5.0] pwl] eq $expected}
} -result 1

# HAND CALCULATION
# The fall delay of sg13g2_buf_8 at 1 pF against C x VDD/2 / I, with I the
# current it sinks at VDD/2 in a DC run. The delay runs about 18% above it and
# the tolerance is 25%, so a delay half or twice as long fails, and so does the
# rise delay put in its place.
set hand_folder [file join $scratch hand]
set corner typ_1p20V_25C
set kit_netlist [file join [spice::kit] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set compared_cells [drive::compared_cells $schematic $kit_netlist]
lassign [drive::compare_deck $corner $schematic $kit_netlist $compared_cells 0.05 {1.0}] deck wave
set hand_folders [list [spice::prepare [file join $hand_folder compare] $deck] \
    [spice::prepare [file join $hand_folder dc] [drive::hand_deck $corner $kit_netlist]]]
set hand_logs [spice::run_all $hand_folders 2]
set buffer [dict get [drive::compare_figures [dict get $hand_logs [lindex $hand_folders 0]] $compared_cells {1.0} $wave 1.2] \
    sg13g2_buf_8 1.0]
set sunk [drive::hand_current [dict get $hand_logs [lindex $hand_folders 1]]]

proc agrees {delay transition} {
    set check [drive::hand_check $delay $transition 1.0 1.2 $::sunk]
    return [list [dict get $check delay agrees] [dict get $check transition agrees]]
}

test hand-1 {the fall delay and transition of sg13g2_buf_8 at 1 pF agree with C x VDD / I} -body {
    agrees [dict get $buffer fall_delay] [dict get $buffer fall_transition]
} -result {1 1}

test hand-2 {half and twice the delay fail the check} -body {
    set delay [dict get $buffer fall_delay]
    set transition [dict get $buffer fall_transition]
    concat [agrees [expr {$delay / 2}] [expr {$transition / 2}]] [agrees [expr {$delay * 2}] [expr {$transition * 2}]]
} -result {0 0 0 0}

test hand-3 {the rise figures in place of the fall fail the check} -body {
    agrees [dict get $buffer rise_delay] [dict get $buffer rise_transition]
} -result {0 0}

# SECOND ROUTE TO THE COLLECTOR CURRENT
# Q2's peak at 2 pF at the fast corner against the peak voltage across its
# emitter resistor over that resistor's DC resistance. The base current is
# under 1% of it here, so 5% catches the wrong bipolar (Q1 reads 14% lower), a
# lost factor of 1000 or a factor of 2.
test route-1 {Q2's peak collector current at 2 pF, fast corner, agrees with V(E2) / R2} -body {
    set corner fast_1p32V_m40C
    set setup [char::arc_setup [char::setup vultar_binv_1 $schematic A Y $corner] Y negative_unate]
    lassign [char::timing_deck $setup A {} 0.01 {2.0}] text window
    set from [dict get $window t2]
    set to [expr {$from + [dict get $window hold]}]
    set extra "meas tran emitter_volts MAX v(xdut.e2) FROM=${from}n TO=${to}n\necho \"route volts=\$&emitter_volts\"\n"
    set text [string map [list ".save " ".save v(xdut.e2) " "echo \"point" "${extra}echo \"point"] $text]
    set dc "* rppd of R2 at $corner\n[corners::models $corner [spice::kit]]VR r 0 0.3\nXR r 0 vdd rppd w=1.8u l=0.5u\n"
    append dc "VVDD vdd 0 [corners::get $corner vdd]\n.control\nop\nlet ohms = 0.3 / -i(vr)\necho \"route ohms=\$&ohms\"\n.endc\n.end\n"
    set folders [list [spice::prepare [file join $scratch route tran] $text] [spice::prepare [file join $scratch route dc] $dc]]
    set logs [spice::run_all $folders 2]
    set points [char::batch_points [dict get $logs [lindex $folders 0]] $setup {2.0} $window]
    set peak [dict get [lindex [drive::peaks [list $points] {2.0}] 0] xq2]
    set volts [dict get [lindex [spice::records [dict get $logs [lindex $folders 0]] route volts] 0] volts]
    set ohms [dict get [lindex [spice::records [dict get $logs [lindex $folders 1]] route ohms] 0] ohms]
    set hand [expr {1e3 * $volts / $ohms}]
    expr {abs($peak - $hand) / $hand <= 0.05 ? "ok" : "$peak mA against $hand mA"}
} -result ok

cleanupTests
