package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests support.tcl]
source [file join $root char char.tcl]
source [file join $root char cells.tcl]
corners::load [file join $root signoff vultar.limits.toml]
set scratch [file join $root build tests char]
file delete -force $scratch
file mkdir $scratch

# The kit's .spiceinit reads PDK_ROOT from the environment of ngspice
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

proc case {name} {
    return [file join $::root tests cases $name]
}

# ok, or the value with the one it should have had
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected"
}

# GRID
test load-groups-split {loads a quarter of the greatest and under run apart, each group in grid order} -body {
    char::load_groups {0.001 0.01 0.1 0.5 0.51 2.0}
} -result {{0.51 2.0} {0.001 0.01 0.1 0.5}}

test load-groups-few {fewer than four loads, or none light enough, stay in one batch} -body {
    list [char::load_groups {0.001 0.01 2.0}] [char::load_groups {0.6 0.8 1.0 2.0}]
} -result {{{0.001 0.01 2.0}} {{0.6 0.8 1.0 2.0}}}

test geometric-1 {a load grid starts and ends exactly at its limits, in equal ratios} -body {
    set points [char::geometric 0.001 0.0876 7]
    set ratios {}
    for {set index 1} {$index < 7} {incr index} {
        set ratio [expr {[lindex $points $index] / [lindex $points [expr {$index - 1}]]}]
        lappend ratios [near [expr {$ratio / pow(87.6, 1.0 / 6)}] 1.0 1e-3]
    }
    list [llength $points] [lindex $points 0] [lindex $points end] [lsort -unique $ratios]
} -result {7 0.001 0.0876 ok}

test geometric-2 {two points are the least grid, and a grid just wider than a point is legal} -body {
    list [char::geometric 0.001 0.0876 2] [char::geometric 0.001 0.0010001 2]
} -result {{0.001 0.0876} {0.001 0.0010001}}

test geometric-3 {one point, a zero or negative start and an end at or below the start fail} -body {
    set messages {}
    foreach arguments {{0.001 0.0876 1} {0 0.0876 7} {-0.001 0.0876 7} {0.001 0.001 7} {0.001 0.0009999 7}} {
        catch {char::geometric {*}$arguments} message
        lappend messages $message
    }
    set messages
} -result {{char: no geometric grid from 0.001 to 0.0876 in 1 points} {char: no geometric grid from 0 to 0.0876 in 7 points} {char: no geometric grid from -0.001 to 0.0876 in 7 points} {char: no geometric grid from 0.001 to 0.001 in 7 points} {char: no geometric grid from 0.001 to 0.0009999 in 7 points}}

test geometric-4 {a garbled limit or a count that is not a whole number fails} -body {
    set messages {}
    foreach arguments {{0.001 x 7} {0.001 0.0876 2.5} {0.001 0.0876 seven}} {
        if {[catch {char::geometric {*}$arguments} message]} {
            lappend messages [string match "char: no geometric grid*" $message]
        } else {
            lappend messages "grid $message"
        }
    }
    set messages
} -result {1 1 1}

test geometric-5 {the transition grid runs from 10 ps to 1.2 ns in 6 points} -body {
    set points [char::transitions]
    list [llength $points] [lindex $points 0] [lindex $points end]
} -result {6 0.01 1.2}

# BEND OF A TABLE ROW
test bend-1 {the larger bend is picked when it comes first} -body {
    lassign [char::worst_bend {0 1 2 3 4} {1 1.25 1 1.1 1}] index share
    list $index [format %.4f $share]
} -result {1 0.2000}

test bend-2 {the larger bend is picked when it comes last} -body {
    lassign [char::worst_bend {0 1 2 3 4} {1 1.1 1 1.25 1}] index share
    list $index [format %.4f $share]
} -result {3 0.2000}

test bend-3 {a straight row on unequal steps has no bend} -body {
    char::worst_bend {1 2 4 8} {3 5 9 17}
} -result {-1 0.0}

test bend-4 {a row of two points has no middle point} -body {
    char::worst_bend {1 2} {3 7}
} -result {-1 0.0}

# GREATEST OF TABLES
test greatest-1 {each entry is the larger of two tables, in either order} -body {
    set first {{1 5} {3 2}}
    set second {{4 2} {1 6}}
    list [char::greatest [list $first $second]] [char::greatest [list $second $first]]
} -result {{{4 5} {3 6}} {{4 5} {3 6}}}

test greatest-2 {each entry is the largest of three tables} -body {
    char::greatest {{{1 2 3}} {{3 1 2}} {{2 3 1}}}
} -result {{3 3 3}}

test greatest-3 {one table is its own greatest} -body {
    char::greatest {{{1.5 -2}}}
} -result {{1.5 -2}}

test greatest-4 {tables of unequal size fail} -body {
    char::greatest {{{1 2} {3 4}} {{1 2} {3}}}
} -returnCodes error -match glob -result *

# TABLES OF ONE ARC
# One transition and the given loads. Each point's rising output is edge1 on
# a negative arc and edge2 on a positive one.
proc edge_figures {rising delay energy} {
    return [dict create rising $rising delay $delay slew [expr {2.0 * $delay}] charge 100.0 supply_energy $energy \
        ivdd 1.0 ivss 0.5 input 10.0 window 4.0 collector {xq1 0.5 xq2 0.25}]
}

proc arc_row {sense loads rise_delays fall_delays {rise_energy 0.2} {fall_energy 0.1}} {
    set row {}
    foreach load $loads rise $rise_delays fall $fall_delays {
        set rising [edge_figures 1 $rise $rise_energy]
        set falling [edge_figures 0 $fall $fall_energy]
        if {$sense eq "negative_unate"} {
            lappend row [dict create load $load edge1 $rising edge2 $falling]
        } else {
            lappend row [dict create load $load edge1 $falling edge2 $rising]
        }
    }
    return $row
}

set inverter_leakage {!A 300.0 A 240.0}
set full_swing {vdd 1.2 swing {Y {0.0 1.2 0}}}

test tables-1 {on a negative arc the rising output is cell_rise and the falling one cell_fall} -body {
    set sides [dict create 0 [list [arc_row negative_unate {0.01 0.05} {0.06 0.1} {0.08 0.12}]]]
    set tables [dict get [char::tables {Y A negative_unate {{}} {}} $sides $full_swing A $inverter_leakage {0.01} {0.01 0.05}] tables]
    list [dict get $tables cell_rise] [dict get $tables cell_fall] [dict get $tables rise_transition] [dict get $tables fall_transition]
} -result {{{0.06 0.1}} {{0.08 0.12}} {{0.12 0.2}} {{0.16 0.24}}}

test tables-2 {on a positive arc the rising output is cell_rise and the falling one cell_fall} -body {
    set sides [dict create 0 [list [arc_row positive_unate {0.01 0.05} {0.06 0.1} {0.08 0.12}]]]
    set tables [dict get [char::tables {Y A positive_unate {{}} {}} $sides $full_swing A $inverter_leakage {0.01} {0.01 0.05}] tables]
    list [dict get $tables cell_rise] [dict get $tables cell_fall]
} -result {{{0.06 0.1}} {{0.08 0.12}}}

# Rising: 0.2 pJ less 300 pW x 4 ns and 0.05 pF x 1.2 V x the swing (1.2 V,
# or 1.0 V where reduced). Falling: 0.1 pJ less 240 pW x 4 ns.
test tables-3 {internal power is the supply energy less the state's leakage and, rising, the load's charge} -body {
    set sides [dict create 0 [list [arc_row negative_unate {0.05} {0.1} {0.12}]]]
    set energies {}
    foreach {setup charging} [list $full_swing 0.072 {vdd 1.2 swing {Y {0.1 1.1 1}}} 0.06] {
        set tables [dict get [char::tables {Y A negative_unate {{}} {}} $sides $setup A $inverter_leakage {0.01} {0.05}] tables]
        lappend energies [near [lindex [dict get $tables rise_power] 0 0] [expr {0.2 - 1.2e-6 - $charging}] 1e-12] \
            [near [lindex [dict get $tables fall_power] 0 0] [expr {0.1 - 0.96e-6}] 1e-12]
    }
    set energies
} -result {ok ok ok ok}

test tables-4 {each entry is the slowest side state, in either order} -body {
    set leakage {!A&!B 1.0 !A&B 2.0 A&!B 3.0 A&B 4.0}
    set slow [list [arc_row negative_unate {0.05} {0.09} {0.07}]]
    set fast [list [arc_row negative_unate {0.05} {0.06} {0.11}]]
    set delays {}
    foreach sides [list [dict create 0 $slow 1 $fast] [dict create 0 $fast 1 $slow]] {
        set tables [dict get [char::tables {Y A negative_unate {{B 0} {B 1}} {}} $sides $full_swing {A B} $leakage {0.01} {0.05}] tables]
        lappend delays [list [dict get $tables cell_rise] [dict get $tables cell_fall]]
    }
    set delays
} -result {{0.09 0.11} {0.09 0.11}}

# FUNCTION
test function-1 {a Liberty function becomes a Tcl expression} -body {
    list [char::function_expr !A] [char::function_expr {!(A*B)}] [char::function_expr {A+B}] [char::function_expr {A^B}]
} -result {{!$state(A)} {!($state(A)&&$state(B))} {$state(A)||$state(B)} {$state(A)^$state(B)}}

test function-2 {a function is evaluated over every input state} -body {
    set values {}
    foreach state [char::states {A B}] {
        lassign $state a b
        lappend values [char::evaluate {!(A&B)} [list A $a B $b]] [char::evaluate {A^B} [list A $a B $b]]
    }
    set values
} -result {1 0 1 1 1 1 0 0}

test function-3 {an unsupported character fails} -body {
    set messages {}
    foreach function {A' {A[B]} {A$B} {A%B}} {
        catch {char::function_expr $function} message
        lappend messages $message
    }
    set messages
} -result {{char: function 'A'' has the unsupported character '''} {char: function 'A[B]' has the unsupported character '['} {char: function 'A$B' has the unsupported character '$'} {char: function 'A%B' has the unsupported character '%'}}

test function-4 {a function over a pin without a value fails} -body {
    char::evaluate {A&B} {A 1}
} -returnCodes error -match glob -result {char: function 'A&B' cannot be evaluated at {A 1}*}

# ARCS
test arcs-1 {an inverter has one negative arc without a condition} -body {
    char::arcs A Y !A
} -result {{Y A negative_unate {{}} {}}}

test arcs-2 {each input of a NAND2 switches Y only with the other input high} -body {
    char::arcs {A B} Y {!(A&B)}
} -result {{Y A negative_unate {{B 1}} {}} {Y B negative_unate {{A 1}} {}}}

test arcs-3 {each input of an XOR has two arcs of opposite sense, each with its condition} -body {
    char::arcs {A B} Y {A^B}
} -result {{Y A positive_unate {{B 0}} !B} {Y A negative_unate {{B 1}} B} {Y B positive_unate {{A 0}} !A} {Y B negative_unate {{A 1}} A}}

test arcs-4 {an input that switches nothing has no arc} -body {
    char::arcs {A B} Y A
} -result {{Y A positive_unate {{B 0} {B 1}} {}}}

# NETLIST
test netlist-1 {the ports and npn13g2 instances of the cell are read, and another cell's are not} -body {
    char::netlist [case char_netlist.sp] vultar_binv_1
} -result {{A Y VDD VSS} {{xq1 2} {xq2 1}}}

test netlist-continued {continuation lines are joined, and comments and .subckt parameters dropped} -body {
    char::netlist [case char_netlist_continued.sp] vultar_cont_1
} -result {{A Y VDD VSS} {{xq1 2}}}

test netlist-2 {a netlist without the cell fails} -body {
    char::netlist [case char_netlist.sp] vultar_absent_1
} -returnCodes error -match glob -result {char: *char_netlist.sp has no .subckt vultar_absent_1}

test netlist-3 {a cell without .ends fails} -body {
    char::netlist [case char_netlist_no_ends.sp] vultar_binv_1
} -returnCodes error -match glob -result {char: *char_netlist_no_ends.sp: .subckt vultar_binv_1 has no .ends}

test netlist-4 {a missing netlist fails} -body {
    char::netlist [case char_absent.sp] vultar_binv_1
} -returnCodes error -match glob -result {char: *char_absent.sp is missing}

test netlist-5 {an npn13g2 whose nx is not a number fails} -body {
    char::netlist [case char_netlist_bad_nx.sp] vultar_binv_1
} -returnCodes error -match glob -result {char: *nx*}

test netlist-6 {a cell whose ports are not its pins fails} -body {
    set messages {}
    foreach {inputs outputs} {{A B} Y A {}} {
        catch {char::setup vultar_binv_1 [case char_netlist.sp] $inputs $outputs typ_1p20V_25C} message
        lappend messages $message
    }
    set messages
} -match glob -result {{char: vultar_binv_1 in *char_netlist.sp has no port B (ports: A Y VDD VSS)} {char: vultar_binv_1 port Y is neither an input, an output nor a supply}}

# RATING OF THE NPN13G2
proc collector_point {q1_edge1 q1_edge2 q2_edge1 q2_edge2} {
    return [dict create edge1 [dict create collector [list xq1 $q1_edge1 xq2 $q2_edge1]] \
        edge2 [dict create collector [list xq1 $q1_edge2 xq2 $q2_edge2]]]
}

test rating-1 {a collector current just past 3.5 mA is a share just above 1} -body {
    set share [char::rating_share [collector_point 3.5035 0.1 0.1 0.1] {{xq1 1} {xq2 1}}]
    list [expr {$share > 1.0}] [near $share 1.001 1e-9]
} -result {1 ok}

test rating-2 {a current just inside 3.5 mA is a share just below 1} -body {
    set share [char::rating_share [collector_point 3.4965 0.1 0.1 0.1] {{xq1 1} {xq2 1}}]
    list [expr {$share <= 1.0}] [near $share 0.999 1e-9]
} -result {1 ok}

test rating-3 {two emitters halve the share} -body {
    near [char::rating_share [collector_point 3.5035 0.1 0.1 0.1] {{xq1 2} {xq2 1}}] 0.5005 1e-9
} -result ok

test rating-4 {the worst device is taken in either order, on either edge} -body {
    set bipolars {{xq1 1} {xq2 1}}
    list [near [char::rating_share [collector_point 2.8 0.1 0.7 0.1] $bipolars] 0.8 1e-9] \
        [near [char::rating_share [collector_point 0.7 0.1 2.8 0.1] $bipolars] 0.8 1e-9] \
        [near [char::rating_share [collector_point 0.1 0.7 0.1 2.8] $bipolars] 0.8 1e-9] \
        [near [char::rating_share [collector_point 0.1 2.8 0.1 0.7] $bipolars] 0.8 1e-9]
} -result {ok ok ok ok}

test rating-5 {the share is per emitter, so the device of the larger current can be the lesser} -body {
    near [char::rating_share [collector_point 5.6 0.1 3.15 0.1] {{xq1 2} {xq2 1}}] 0.9 1e-9
} -result ok

test rating-6 {a device without a current fails} -body {
    char::rating_share [collector_point 1.0 1.0 1.0 1.0] {{xq1 1} {xq3 1}}
} -returnCodes error -match glob -result *

# LEAKAGE AND SETTLED LEVELS
proc leak_setup {inputs} {
    return [dict create cell vultar_binv_1 corner typ_1p20V_25C inputs $inputs outputs Y vdd 1.2]
}

# One ngspice-style line per input state, in the order of char::states
proc leak_log {levels {idd 2.5E-10}} {
    set lines {}
    set state 0
    foreach level $levels {
        lappend lines "leak state=$state idd=$idd out_y=$level"
        incr state
    }
    return "Circuit: leakage\n[join $lines \n]\nNote: Simulation executed from .control section\n"
}

test leakage-1 {leakage is read in pW per state with the output's full swing} -body {
    lassign [char::leakage_states [leak_log {1.2 1.47932E-07}] [leak_setup A] {Y !A}] leakage swing
    list [dict keys $leakage] [near [dict get $leakage !A] 300.0 1e-9] [near [dict get $leakage A] 300.0 1e-9] $swing
} -result {{!A A} ok ok {Y {1.47932e-7 1.2 0}}}

test leakage-2 {an output on the wrong side of VDD/2 fails, on either edge} -body {
    set messages {}
    foreach levels {{0.599 0.0} {1.2 0.601}} {
        catch {char::leakage_states [leak_log $levels] [leak_setup A] {Y !A}} message
        lappend messages $message
    }
    set messages
} -result {{char: vultar_binv_1 Y settles at 0.599 V with {A 0} at typ_1p20V_25C, but its function gives 1} {char: vultar_binv_1 Y settles at 0.601 V with {A 1} at typ_1p20V_25C, but its function gives 0}}

test leakage-3 {a high level just past 10% of VDD short of VDD is reduced, one just inside is not} -body {
    lassign [char::leakage_states [leak_log {1.0799 0.0}] [leak_setup A] {Y !A}] leakage past
    lassign [char::leakage_states [leak_log {1.0801 0.0}] [leak_setup A] {Y !A}] leakage inside
    list [lindex [dict get $past Y] 2] [lindex [dict get $inside Y] 2]
} -result {1 0}

test leakage-4 {a low level just past 10% of VDD is reduced, one just inside is not} -body {
    lassign [char::leakage_states [leak_log {1.2 0.1201}] [leak_setup A] {Y !A}] leakage past
    lassign [char::leakage_states [leak_log {1.2 0.1199}] [leak_setup A] {Y !A}] leakage inside
    list [dict get $past Y] [dict get $inside Y]
} -result {{0.1201 1.2 1} {0.1199 1.2 0}}

test leakage-5 {the lowest high level is kept, in either order} -body {
    set swings {}
    foreach levels {{1.05 1.19 1.19 0.02} {1.19 1.19 1.05 0.02}} {
        lassign [char::leakage_states [leak_log $levels] [leak_setup {A B}] {Y {!(A&B)}}] leakage swing
        lappend swings [dict get $swing Y]
    }
    set swings
} -result {{0.02 1.05 1} {0.02 1.05 1}}

test leakage-6 {the highest low level is kept, in either order} -body {
    set swings {}
    foreach levels {{0.15 0.01 0.01 1.2} {0.01 0.01 0.15 1.2}} {
        lassign [char::leakage_states [leak_log $levels] [leak_setup {A B}] {Y {A&B}}] leakage swing
        lappend swings [dict get $swing Y]
    }
    set swings
} -result {{0.15 1.2 1} {0.15 1.2 1}}

test leakage-7 {a missing state line fails} -body {
    char::leakage_states [leak_log {1.2}] [leak_setup A] {Y !A}
} -returnCodes error -result {char: 1 leakage results for 2 input states of vultar_binv_1 at typ_1p20V_25C}

test leakage-8 {a garbled current fails} -body {
    char::leakage_states [leak_log {1.2 0.0} 2.5E-1O] [leak_setup A] {Y !A}
} -returnCodes error -match glob -result {spice: unreadable figure 'idd=2.5E-1O'*}

test leakage-9 {a log cut off in its last line fails} -body {
    set log [leak_log {1.2 0.0}]
    char::leakage_states [string range $log 0 [expr {[string first "out_y=0.0" $log] - 1}]] [leak_setup A] {Y !A}
} -returnCodes error -result {spice: the line 'leak state=1 idd=2.5E-10' has no out_y}

test leakage-10 {a log cut off within a figure fails} -body {
    set log [leak_log {1.2 0.0}]
    char::leakage_states [string range $log 0 [expr {[string first "out_y=0.0" $log] + 5}]] [leak_setup A] {Y !A}
} -returnCodes error -result {spice: unreadable figure 'out_y=' in the line 'leak state=1 idd=2.5E-10 out_y='}

# RESULTS OF ONE BATCH
set batch_setup [char::arc_setup [dict replace [char::setup vultar_binv_1 [case char_netlist.sp] A Y typ_1p20V_25C] slope 1] \
    Y negative_unate]
set batch_window {t1 2.0 t2 6.0 ramp 0.0125 hold 4.0}

# Fields of the point line that the timing deck echoes
proc deck_fields {setup} {
    lassign [char::timing_deck $setup A {} 0.01 {0.001}] text
    if {![regexp -line {^echo "point (.*)"$} $text all pairs]} {
        error "the timing deck echoes no point line"
    }
    return [lmap pair [split $pairs] {lindex [split $pair =] 0}]
}

# A point line for each field of the deck; every field must have a value here
proc point_line {load args} {
    set values [dict create load [expr {$load * 1e-12}] \
        start 0.0 start_early 0.0 first 1.2 first_early 1.2 second 0.0 second_early 0.0 \
        mid1 2.05625E-09 low1 2.04E-09 high1 2.08E-09 charge1 1.3E-13 ivdd1 0.0013 ivss1 0.0002 \
        input1 -1.05E-14 sink1 1.6E-14 slope1 1.2E+10 \
        mid2 6.07625E-09 low2 6.09E-09 high2 6.06E-09 charge2 1.8E-14 ivdd2 0.00017 ivss2 0.002 \
        input2 1.04E-14 sink2 1.3E-13 slope2 -2.1E+10 \
        ic_xq1_1 0.0010 ic_xq1_2 7.0E-06 ic_xq2_1 3.4E-05 ic_xq2_2 0.0019]
    foreach {field value} $args {
        dict set values $field $value
    }
    set pairs {}
    foreach field [deck_fields $::batch_setup] {
        if {![dict exists $values $field]} {
            error "point_line has no value for the deck's field $field"
        }
        lappend pairs $field=[dict get $values $field]
    }
    return "point [join $pairs]"
}

test batch-1 {the figures of a point are read in ns, fC, mA and V/ns} -body {
    set point [lindex [char::batch_points [point_line 0.0876] $batch_setup {0.0876} $batch_window] 0]
    set rise [dict get $point edge1]
    set fall [dict get $point edge2]
    list [dict get $rise rising] [dict get $fall rising] [near [dict get $rise delay] 0.05 1e-9] \
        [near [dict get $fall delay] 0.07 1e-9] [near [dict get $rise slew] 0.04 1e-9] \
        [near [dict get $rise charge] 130.0 1e-9] [near [dict get $rise crowbar] 16.0 1e-9] \
        [near [dict get $rise ivdd] 1.3 1e-9] [near [dict get $rise slope] 12.0 1e-9] \
        [near [dict get $fall slope] 21.0 1e-9] [near [dict get $rise collector xq1] 1.0 1e-9] \
        [near [dict get $fall collector xq2] 1.9 1e-9] [dict get $point levels]
} -result {1 0 ok ok ok ok ok ok ok ok ok ok {0.0 1.2}}

test batch-2 {an output that drifts just inside 0.5% of VDD over the last tenth of a hold is settled} -body {
    set lines [list [point_line 0.001 first_early 1.1941] [point_line 0.002 second_early 0.0059]]
    llength [char::batch_points [join $lines \n] $batch_setup {0.001 0.002} $batch_window]
} -result 2

test batch-3 {an output that drifts just past 0.5% of VDD fails, high or low} -body {
    set messages {}
    foreach {field value} {first_early 1.1939 second_early 0.0061 start 0.0061} {
        catch {char::batch_points [point_line 0.001 $field $value] $batch_setup {0.001} $batch_window} message
        lappend messages [string match {char: vultar_binv_1 Y did not settle at typ_1p20V_25C with 0.001 pF*} $message]
    }
    set messages
} -result {1 1 1}

test batch-4 {fewer points than loads fail} -body {
    char::batch_points [point_line 0.001] $batch_setup {0.001 0.002} $batch_window
} -returnCodes error -result {char: 1 results for 2 loads in a batch of vultar_binv_1 at typ_1p20V_25C}

test batch-5 {a point of another load fails} -body {
    char::batch_points [point_line 0.0011] $batch_setup {0.001} $batch_window
} -returnCodes error -match glob -result {char: a batch of vultar_binv_1 at typ_1p20V_25C gave load 1.1*e-15 where 0.001 pF was asked}

test batch-6 {a garbled figure fails} -body {
    char::batch_points [point_line 0.001 mid1 2.0.5E-09] $batch_setup {0.001} $batch_window
} -returnCodes error -match glob -result {spice: unreadable figure 'mid1=2.0.5E-09'*}

test batch-7 {a point without a device's current fails} -body {
    char::batch_points [regsub { ic_xq2_2=\S+} [point_line 0.001] {}] $batch_setup {0.001} $batch_window
} -returnCodes error -match glob -result {spice: the line 'point load=1e-15 *' has no ic_xq2_2}

# RESULT LINES
test records-1 {each line of the tag is a record, keys in lower case} -body {
    spice::records "pointer x=1\npoint A=1 b=2.5E-3\n  point a=-4 b=.5\nother a=9" point {a b}
} -result {{a 1 b 2.5E-3} {a -4 b .5}}

test records-2 {a garbled pair fails} -body {
    set messages {}
    foreach pair {b=2.5.3 b b= b=nan =4 b=1e} {
        catch {spice::records "point a=1 $pair" point {a}} message
        lappend messages $message
    }
    set messages
} -result {{spice: unreadable figure 'b=2.5.3' in the line 'point a=1 b=2.5.3'} {spice: unreadable figure 'b' in the line 'point a=1 b'} {spice: unreadable figure 'b=' in the line 'point a=1 b='} {spice: unreadable figure 'b=nan' in the line 'point a=1 b=nan'} {spice: unreadable figure '=4' in the line 'point a=1 =4'} {spice: unreadable figure 'b=1e' in the line 'point a=1 b=1e'}}

test records-3 {a missing key fails} -body {
    spice::records "point a=1\npoint a=1 b=2" point {a b}
} -returnCodes error -result {spice: the line 'point a=1' has no b}

# HAND CALCULATIONS
# C x swing is 0.01 pF x 1.2 V = 12 fC, with 3 fC crowbar 15 fC. The peak is
# 0.05 pF x 20 V/ns = 1 mA.
proc rising_figures {charge ivdd} {
    return [dict create rising 1 charge $charge crowbar 3.0 ivdd $ivdd slope 20.0]
}

test hand-1 {a charge just inside 15% of the hand calculation agrees, above or below} -body {
    list [char::agrees [char::charge_check [rising_figures 17.235 1.0] 0.01 1.2] 0.15] \
        [char::agrees [char::charge_check [rising_figures 12.765 1.0] 0.01 1.2] 0.15]
} -result {1 1}

test hand-2 {a charge just past 15% of the hand calculation does not agree, above or below} -body {
    list [char::agrees [char::charge_check [rising_figures 17.265 1.0] 0.01 1.2] 0.15] \
        [char::agrees [char::charge_check [rising_figures 12.735 1.0] 0.01 1.2] 0.15]
} -result {0 0}

test hand-3 {the charge check gives measured, hand and ratio} -body {
    lassign [char::charge_check [rising_figures 16.5 1.0] 0.01 1.2] measured hand ratio
    list $measured [near $hand 15.0 1e-9] [near $ratio 1.1 1e-9]
} -result {16.5 ok ok}

test hand-4 {a peak just inside 25% of C x slope agrees, one just past does not} -body {
    list [char::agrees [char::peak_check [rising_figures 15.0 1.249] 0.05] 0.25] \
        [char::agrees [char::peak_check [rising_figures 15.0 0.751] 0.05] 0.25] \
        [char::agrees [char::peak_check [rising_figures 15.0 1.251] 0.05] 0.25] \
        [char::agrees [char::peak_check [rising_figures 15.0 0.749] 0.05] 0.25]
} -result {1 1 0 0}

test hand-5 {a falling output is refused by both checks} -body {
    set figures [dict replace [rising_figures 15.0 1.0] rising 0]
    catch {char::charge_check $figures 0.01 1.2} charge
    catch {char::peak_check $figures 0.05} peak
    list $charge $peak
} -result {{char: the charge check takes a rising output, where VDD charges the load} {char: the peak current check takes a rising output, where VDD charges the load}}

test hand-6 {figures without the crowbar charge fail} -body {
    char::charge_check [dict remove [rising_figures 15.0 1.0] crowbar] 0.01 1.2
} -returnCodes error -match glob -result *

# MAX_CAPACITANCE SEARCH
# Each test replaces worst_share by a share computed from the load alone, so
# that the search runs without ngspice.
set search_setups {typ_1p20V_25C {cell vultar_binv_1 bipolars {{xq1 1} {xq2 1}}}}

proc stub_search {shares} {
    set ::trials {}
    set ::shares $shares
    rename char::worst_share saved_worst_share
    proc char::worst_share {folder_root setups arcs transitions load} {
        lappend ::trials [list $load $transitions]
        return [apply [list {load transitions} $::shares] $load $transitions]
    }
}

proc restore_search {} {
    rename char::worst_share {}
    rename saved_worst_share char::worst_share
}

test search-1 {the bracket doubles with the fastest input, then halves exactly 7 times over the whole grid} -setup {
    stub_search {expr {$load / 0.05}}
} -body {
    lassign [char::max_capacitance $scratch $search_setups {}] max_capacitance search
    set loads [lmap trial $::trials {lindex $trial 0}]
    set doubling [lsort -unique [lmap trial [lrange $::trials 0 6] {llength [lindex $trial 1]}]]
    set halving [lsort -unique [lmap trial [lrange $::trials 7 end] {lindex $trial 1}]]
    set pass [tcl::mathfunc::max {*}[lmap load $loads {expr {$load <= 0.05 ? $load : 0}}]]
    set fail [tcl::mathfunc::min {*}[lmap load $loads {expr {$load > 0.05 ? $load : 1e9}}]]
    list [lrange $loads 0 7] [llength $loads] [expr {[llength $search] == 2 * [llength $loads]}] \
        $doubling [expr {$halving eq [list [char::transitions]]}] [expr {$fail / $pass <= pow(2.0, 1.0 / 128) * (1 + 1e-9)}]
} -cleanup {
    restore_search
} -result {{0.001 0.002 0.004 0.008 0.016 0.032 0.064 0.032} 15 1 1 1 1}

test search-2 {the largest passing load is floored to 0.1 fF, not rounded} -setup {
    stub_search {expr {$load / 0.05}}
} -body {
    lassign [char::max_capacitance $scratch $search_setups {}] max_capacitance search
    set pass [tcl::mathfunc::max {*}[lmap trial $::trials {expr {[lindex $trial 0] <= 0.05 ? [lindex $trial 0] : 0}}]]
    list [format %.6f $pass] $max_capacitance
} -cleanup {
    restore_search
} -result {0.049888 0.0498}

test search-3 {a share of exactly 1 passes and one just above fails} -setup {
    stub_search {expr {$load <= 0.004 ? 1.0 : 1.0001}}
} -body {
    lassign [char::max_capacitance $scratch $search_setups {}] max_capacitance search
    list [lrange [lmap trial $::trials {lindex $trial 0}] 0 3] [expr {$max_capacitance >= 0.004 && $max_capacitance < 0.008}]
} -cleanup {
    restore_search
} -result {{0.001 0.002 0.004 0.008} 1}

# Loads the search tries for a cell within its rating at every load: doubling
# from the least load up to the ceiling, then the ceiling again on the grid
proc ceiling_trials {} {
    set loads {}
    for {set load $char::least_load} {$load < $char::search_ceiling} {set load [expr {2.0 * $load}]} {
        lappend loads $load
    }
    return [concat $loads [list $char::search_ceiling $char::search_ceiling]]
}

test search-4 {a cell within its rating at every load stops at the search ceiling} -setup {
    stub_search {expr {0.5}}
} -body {
    lassign [char::max_capacitance $scratch $search_setups {}] max_capacitance search
    list $max_capacitance [lmap trial $::trials {lindex $trial 0}]
} -cleanup {
    restore_search
} -result [list $char::search_ceiling [ceiling_trials]]

test search-7 {a slower input over the rating halves the bracket's lower end until the whole grid holds} -setup {
    stub_search {expr {[llength $transitions] > 1 ? $load / 0.03 : $load / 0.1}}
} -body {
    lassign [char::max_capacitance $scratch $search_setups {}] max_capacitance search
    list [lrange [lmap trial $::trials {lindex $trial 0}] 8 10] [expr {$max_capacitance > 0.0295 && $max_capacitance <= 0.03}]
} -cleanup {
    restore_search
} -result {{0.064 0.032 0.016} 1}

test search-8 {a cell over its rating at the least load with a slower input fails} -setup {
    stub_search {expr {[llength $transitions] > 1 ? 1.0001 : 0.5}}
} -body {
    char::max_capacitance $scratch $search_setups {}
} -cleanup {
    restore_search
} -returnCodes error -result {char: vultar_binv_1 passes the npn13G2 rating already at the least load 0.001 pF}

test search-5 {a cell just over its rating at the least load fails} -setup {
    stub_search {expr {1.0001}}
} -body {
    char::max_capacitance $scratch $search_setups {}
} -cleanup {
    restore_search
} -returnCodes error -result {char: vultar_binv_1 passes the npn13G2 rating already at the least load 0.001 pF}

test search-6 {a cell without npn13G2 takes the CMOS max_capacitance without a search} -setup {
    stub_search {expr {2.0}}
} -body {
    list [char::max_capacitance $scratch {typ_1p20V_25C {cell vultar_cmos_1 bipolars {}}} {}] [llength $::trials]
} -cleanup {
    restore_search
} -result {{0.3 {}} 0}

# MAIN
test main-1 {a cell not in the library fails and leaves no result} -body {
    set out [file join $scratch main_1.result]
    lassign [run_tool tclsh [file join $root char char.tcl] vultar_absent_1 [case char_netlist.sp] $out] code output
    list $code [file exists $out] [message_line $output char:]
} -result {1 0 {char: vultar_absent_1 is not in char/cells.tcl}}

test main-2 {a missing netlist fails and removes an earlier result} -setup {
    set out [file join $scratch main_2.result]
    set handle [open $out w]
    puts $handle "cell vultar_binv_1"
    close $handle
} -body {
    lassign [run_tool tclsh [file join $root char char.tcl] vultar_binv_1 [case char_absent.sp] $out] code output
    list $code [file exists $out] [file exists $out.part] [string match {char: *char_absent.sp is missing} [message_line $output char:]]
} -result {1 0 0 1}

test main-3 {too few arguments fail with the usage} -body {
    run_tool tclsh [file join $root char char.tcl] vultar_binv_1
} -match glob -result {1 {char: usage: char.tcl CELL NETLIST OUT*}}

test main-4 {a result file that is not a dict of a cell fails to read} -setup {
    set path [file join $scratch garbled.result]
    set handle [open $path w]
    puts $handle "cell vultar_binv_1 corners \{typ"
    close $handle
} -body {
    char::read_result $path
} -returnCodes error -match glob -result {char: *garbled.result is not a characterisation result}

# LIVE RUNS ON THE EXTRACTED NETLIST
# Each runs ngspice on build/extracted/vultar_binv_1.spice with the fastest
# transition at one load, about a second per corner.

proc live_netlist {} {
    set path [file join $::root build extracted vultar_binv_1.spice]
    if {![file readable $path]} {
        error "$path is missing; run make views and signoff extract signoff/vultar.toml vultar_binv_1 first"
    }
    return $path
}

proc live_max_capacitance {} {
    set path [file join $::root build char vultar_binv_1.result]
    if {![file readable $path]} {
        error "$path is missing; run make characterise first"
    }
    return [dict get [char::read_result $path] max_capacitance]
}

# Setups of vultar_binv_1, each with the swing of its leakage run, as char::characterise makes them
proc live_setups {corners} {
    global live_cache
    set missing {}
    foreach corner $corners {
        if {![info exists live_cache($corner)]} {
            lappend missing $corner
        }
    }
    if {[llength $missing]} {
        set functions [dict get $cells::library vultar_binv_1 functions]
        set batches {}
        foreach corner $missing {
            set live_cache($corner) [char::setup vultar_binv_1 [live_netlist] A Y $corner]
            lappend batches [list leakage_[corners::short $corner] [char::leakage_deck $live_cache($corner)]]
        }
        set folder [file join $::scratch live]
        set logs [char::run_batches $folder $batches]
        foreach corner $missing {
            set log [dict get $logs [file join $folder leakage_[corners::short $corner]]]
            lassign [char::leakage_states $log $live_cache($corner) $functions] states swing
            dict set live_cache($corner) swing $swing
        }
    }
    set setups {}
    foreach corner $corners {
        lappend setups $corner $live_cache($corner)
    }
    return $setups
}

# Figures of the rising output at one load and the fastest transition, with the output's swing
proc live_rise {tag load} {
    global live_rises
    if {[info exists live_rises($tag)]} {
        return $live_rises($tag)
    }
    set corner typ_1p20V_25C
    set setups [live_setups $corner]
    dict set setups $corner slope 1
    set results [char::sweep [file join $::scratch live] $setups [char::arcs A Y !A] \
        [list [lindex [char::transitions] 0]] [list $load] $tag]
    set point [lindex [dict get $results $corner 0 0] 0 0]
    lassign [dict get $setups $corner swing Y] low high
    foreach edge {edge1 edge2} {
        if {[dict get $point $edge rising]} {
            set live_rises($tag) [list [dict get $point $edge] [expr {$high - $low}]]
            return $live_rises($tag)
        }
    }
    error "no edge of $tag has a rising output"
}

proc agreement {check tolerance} {
    if {[char::agrees $check $tolerance]} {
        return ok
    }
    return [format "measured %.4g, hand %.4g, ratio %.3f" {*}$check]
}

test live-1 {the charge from VDD at max_capacitance agrees with C x swing plus crowbar within 15%} -body {
    set load [live_max_capacitance]
    lassign [live_rise live_nominal $load] figures swing
    agreement [char::charge_check $figures $load $swing] 0.15
} -result ok

test live-2 {the peak VDD current at max_capacitance agrees with C x the steepest slope within 25%} -body {
    set load [live_max_capacitance]
    lassign [live_rise live_nominal $load] figures swing
    agreement [char::peak_check $figures $load] 0.25
} -result ok

test live-3 {both checks fail when the simulated load is doubled and the hand calculation is not} -body {
    set load [live_max_capacitance]
    lassign [live_rise live_double [expr {2.0 * $load}]] figures swing
    list [char::agrees [char::charge_check $figures $load $swing] 0.15] \
        [char::agrees [char::peak_check $figures $load] 0.25]
} -result {0 0}

test live-4 {every npn13G2 is within 3.5 mA at max_capacitance at every corner} -body {
    set setups [live_setups [corners::names]]
    set share [char::worst_share [file join $scratch live] $setups [char::arcs A Y !A] \
        [char::transitions] [live_max_capacitance]]
    expr {$share <= 1.0 ? "ok" : "share $share"}
} -result ok

# The emitter resistors hold the rating at any load, so the search ends at
# its ceiling; a max_capacitance under it must be a true edge of the rating.
test live-5 {max_capacitance is the search ceiling, or an npn13G2 passes 3.5 mA at 1.02 times it} -body {
    set load [live_max_capacitance]
    if {$load >= $char::search_ceiling} {
        return ceiling
    }
    set setups [live_setups [corners::names]]
    set share [char::worst_share [file join $scratch live] $setups [char::arcs A Y !A] \
        [char::transitions] [expr {1.02 * $load}]]
    expr {$share > 1.0 ? "edge" : "share $share"}
} -result ceiling

# STAND-IN FOR ONE ARC OF SIGN-OFF
# Sign-off's arcs check runs its deck with a largest time step of 0.81 ns and
# reads 901 ps for the slow fall transition of vultar_binv_1 at 10 ps and
# 2 pF; the same deck with a 1 ps step reads 938 ps. Its row in
# signoff/pending starts with 'tool:', and this run stands in: one fall from
# rest, A high, low, then high again, with a 1 ps step.
test live-slow-fall-step {the slow fall transition at 10 ps and 2 pF is within 5% of a single fall run with a 1 ps step} -body {
    set corner slow_1p08V_125C
    set vdd [corners::get $corner vdd]
    set liberty [file join $root build lib vultar_$corner.lib]
    source [file join $root char liberty_read.tcl]
    set arc [lindex [dict get [liberty::read $liberty vultar_binv_1] Y arcs] 0]
    set table [lindex [dict get $arc fall_transition] 0 end]
    if {[lindex [dict get $arc index_1] 0] != 0.01 || [lindex [dict get $arc index_2] end] != 2.0} {
        error "the slow table's corner is not 10 ps and 2 pF"
    }
    set ramp [expr {0.01 / 0.6}]
    set text "* vultar_binv_1 single fall\n[corners::models $corner [spice::kit]].include [live_netlist]\n"
    append text "XDUT A Y VDD VSS vultar_binv_1\nVVDD VDD 0 $vdd\nVVSS VSS 0 0\nCY Y 0 2p\n"
    append text "VA A 0 PWL(0 $vdd 1n $vdd [expr {1 + $ramp}]n 0 12n 0 [expr {12 + $ramp}]n $vdd)\n"
    append text ".control\nset num_threads=1\ntran 1p 24n 0 1p\n"
    append text "meas tran high WHEN v(y)=[expr {0.8 * $vdd}] FALL=LAST FROM=12n TO=24n\n"
    append text "meas tran low WHEN v(y)=[expr {0.2 * $vdd}] FALL=LAST FROM=12n TO=24n\n"
    append text "let fall_ns = 1e9 * (low - high)\necho \"fall_ns = \$&fall_ns\"\n.endc\n.end\n"
    set folder [spice::prepare [file join $scratch slow_fall] $text]
    set log [spice::run $folder]
    if {![regexp {fall_ns = (\S+)} $log all ours]} {
        error "no fall_ns in $folder"
    }
    set share [expr {abs($ours / $table - 1.0)}]
    expr {$share <= 0.05 ? "ok" : "table $table ns, single fall $ours ns"}
} -result ok

# A KIT CELL AGAINST THE KIT'S LIBERTY
# The kit's tables come from another characterisation of sg13g2_nand2_1, so
# they check the thresholds, the ramp and the edge order. Our run uses the
# kit's schematic netlist and a hold of 20 ns per pF for its weak drive.
test kit-1 {sg13g2_nand2_1 from A at a point of the kit's grid is within 10% of the kit's tables, rise and fall each} -body {
    source [file join $root char liberty_read.tcl]
    set corner typ_1p20V_25C
    set netlist [file join [spice::kit] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set setups [list $corner [char::setup sg13g2_nand2_1 $netlist {A B} Y $corner 20.0]]
    set arcs [lrange [char::arcs {A B} Y !(A&B)] 0 0]
    set transition 0.0966
    set load 0.108
    set results [char::sweep [file join $scratch kit] $setups $arcs [list $transition] [list $load] kit]
    set point [lindex [dict get $results $corner 0 0] 0 0]
    set kit [liberty::read [file join [spice::kit] libs.ref sg13g2_stdcell lib sg13g2_stdcell_$corner.lib] sg13g2_nand2_1]
    set arc [lsearch -inline -index 1 [dict get $kit Y arcs] A]
    set row [lsearch -real [dict get $arc index_1] $transition]
    set column [lsearch -real [dict get $arc index_2] $load]
    set verdicts {}
    foreach edge {edge1 edge2} kind {cell_rise cell_fall} {
        set ours [dict get $point $edge delay]
        set theirs [lindex [dict get $arc $kind] $row $column]
        lappend verdicts [expr {abs($ours / $theirs - 1.0) <= 0.1 ? "ok" : "$kind $ours against $theirs"}]
    }
    set verdicts
} -result {ok ok}

# FAILED RUNS
proc stand_in_setups {netlist} {
    return [list typ_1p20V_25C [char::setup vultar_binv_1 $netlist A Y typ_1p20V_25C]]
}

test failed-1 {a deck that ngspice rejects fails the sweep} -body {
    char::sweep [file join $scratch failed] [stand_in_setups [case char_rejected.sp]] [char::arcs A Y !A] {0.01} {0.001} rejected
} -returnCodes error -match glob -result {spice: ngspice failed in *rejected_typ_0_0_0 (Error: unknown subckt: *), see *rejected_typ_0_0_0/run.log}

test failed-2 {an output that never switches fails the sweep on its first measurement} -body {
    char::sweep [file join $scratch failed] [stand_in_setups [case char_stuck.sp]] [char::arcs A Y !A] {0.01} {0.001} stuck
} -returnCodes error -match glob -result {spice: ngspice failed in *stuck_typ_0_0_0 (Error: measure  mid1 *), see *stuck_typ_0_0_0/run.log}

# Stand-ins for ngspice on PATH, each printing a cut log
proc fake_ngspice {body} {
    set folder [file join $::scratch fake_bin]
    file mkdir $folder
    set path [file join $folder ngspice]
    set handle [open $path w]
    puts $handle "#!/bin/sh\n$body"
    close $handle
    file attributes $path -permissions 0755
    set ::saved_path $::env(PATH)
    set ::env(PATH) $folder:$::env(PATH)
}

proc restore_ngspice {} {
    set ::env(PATH) $::saved_path
}

test failed-3 {an ngspice killed part way through fails the sweep} -setup {
    fake_ngspice "echo 'point load=1e-15 start=0.0'\nkill -9 \$\$"
} -body {
    char::sweep [file join $scratch failed] [stand_in_setups [case char_netlist.sp]] [char::arcs A Y !A] {0.01} {0.001} killed
} -cleanup {
    restore_ngspice
} -returnCodes error -match glob -result {spice: ngspice failed in *killed_typ_0_0_0 (*killed*), see *killed_typ_0_0_0/run.log}

test failed-4 {a log cut within a point line fails the sweep, naming its batch} -setup {
    fake_ngspice "echo 'point load=1e-15 start=0.0 start_early=0.0 first=1.2 fi'"
} -body {
    catch {char::sweep [file join $scratch failed] [stand_in_setups [case char_netlist.sp]] [char::arcs A Y !A] {0.01} {0.001} truncated} message
    list [string match "*unreadable figure 'fi'*" $message] [string match *truncated_typ_0_0_0* $message]
} -cleanup {
    restore_ngspice
} -result {1 1}

test failed-5 {a log without its point line fails the sweep, naming its batch} -setup {
    fake_ngspice "echo 'Note: Simulation executed from .control section'"
} -body {
    catch {char::sweep [file join $scratch failed] [stand_in_setups [case char_netlist.sp]] [char::arcs A Y !A] {0.01} {0.001} empty} message
    list [string match "*0 results for 1 loads*" $message] [string match *empty_typ_0_0_0* $message]
} -cleanup {
    restore_ngspice
} -result {1 1}

test failed-6 {without ngspice on PATH the sweep fails} -setup {
    set saved_path $env(PATH)
    set env(PATH) [file join $scratch empty_bin]
    file mkdir $env(PATH)
    unset -nocomplain ::auto_execs(ngspice)
} -body {
    char::sweep [file join $scratch failed] [stand_in_setups [case char_netlist.sp]] [char::arcs A Y !A] {0.01} {0.001} no_tool
} -cleanup {
    set env(PATH) $saved_path
    unset -nocomplain ::auto_execs(ngspice)
} -returnCodes error -result {spice: ngspice is not on PATH}

cleanupTests
