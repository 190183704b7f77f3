package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests support.tcl]
source [file join $root char liberty.tcl]
corners::load [file join $root signoff vultar.limits.toml]

proc case {name} {
    return [file join $::root tests cases $name]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected"
}

set pfd [dict get $cells::library vultar_pfd_1]
set registers [dict get $pfd registers]

# ARCS OF THE REGISTERS
test clocked-arcs-1 {each register is set by its own clock and cleared by the other, with both levels of the other input} -body {
    char::clocked_arcs {REF FB} $registers
} -result {{UP REF rising_edge {{FB 0} {FB 1}} {} IQU} {DN FB rising_edge {{REF 0} {REF 1}} {} IQD} {UP FB clearing_edge {{REF 0} {REF 1}} {} IQU} {DN REF clearing_edge {{FB 0} {FB 1}} {} IQD}}

test clocked-arcs-2 {a clock that is no input fails} -body {
    char::clocked_arcs {REF} $registers
} -returnCodes error -result {char: register IQD is clocked by FB, which is no input}

test clocked-arcs-3 {a register that loads its data is refused} -body {
    char::clocked_arcs {CK D} {Q {clock CK next D clear R output QO}}
} -returnCodes error -result {char: register Q loads D; only a register that is set by its clock is handled}

test clocked-kind-1 {both clock senses take the clocked decks, both unate senses the timing decks, others fail} -body {
    list [char::clocked rising_edge] [char::clocked clearing_edge] [char::clocked positive_unate] \
        [char::clocked negative_unate] [catch {char::clocked non_unate} message] $message
} -result {1 1 0 0 1 {char: no arc has the sense non_unate}}

# LEVELS
set level_setup [dict create cell vultar_pfd_1 corner typ_1p20V_25C inputs {REF FB} outputs {UP DN} vdd 1.2]

# Named logs as clocked_level_decks lists them: four empty states, then each register set
proc level_logs {args} {
    set levels [dict create empty0 {0.0 0.0} empty1 {0.0 0.0} empty2 {0.0 0.0} empty3 {0.0 0.0} \
        IQU {1.2 0.0} IQD {0.0 1.2}]
    foreach {name pair} $args {
        dict set levels $name $pair
    }
    set logs {}
    dict for {name pair} $levels {
        lassign $pair up dn
        set kind [expr {[string match empty* $name] ? "empty" : "set"}]
        lappend logs $kind $name "Circuit: levels\nlevel out_up=$up out_dn=$dn\n"
    }
    return $logs
}

test clocked-levels-1 {each output swings from its highest empty level to its lowest set level} -body {
    char::clocked_levels [level_logs empty2 {0.02 0.01} IQU {1.19 0.0}] $level_setup $registers
} -result {UP {0.02 1.19 0} DN {0.01 1.2 0}}

test clocked-levels-2 {the highest low level is kept, in either order} -body {
    list [dict get [char::clocked_levels [level_logs empty0 {0.05 0.0} empty3 {0.01 0.0}] $level_setup $registers] UP] \
        [dict get [char::clocked_levels [level_logs empty0 {0.01 0.0} empty3 {0.05 0.0}] $level_setup $registers] UP]
} -result {{0.05 1.2 0} {0.05 1.2 0}}

test clocked-levels-3 {a set level just past 10% short of VDD is reduced, one just inside is not} -body {
    list [lindex [dict get [char::clocked_levels [level_logs IQU {1.081 0.0}] $level_setup $registers] UP] 2] \
        [lindex [dict get [char::clocked_levels [level_logs IQU {1.079 0.0}] $level_setup $registers] UP] 2]
} -result {0 1}

test clocked-levels-4 {an output high in an empty state fails} -body {
    char::clocked_levels [level_logs empty1 {0.0 0.7}] $level_setup $registers
} -returnCodes error -result {char: vultar_pfd_1 DN stands at 0.7 V after the empty run empty1 at typ_1p20V_25C, but should be 0}

test clocked-levels-5 {a register that does not set its output fails} -body {
    char::clocked_levels [level_logs IQD {0.0 0.5}] $level_setup $registers
} -returnCodes error -result {char: vultar_pfd_1 DN stands at 0.5 V after the set run IQD at typ_1p20V_25C, but should be 1}

test clocked-levels-6 {a run that printed no levels fails} -body {
    set logs [level_logs]
    lset logs 2 "Circuit: levels\n"
    char::clocked_levels $logs $level_setup $registers
} -returnCodes error -result {char: the empty run empty0 of vultar_pfd_1 at typ_1p20V_25C printed no levels}

test clocked-levels-7 {a garbled level fails} -body {
    set logs [level_logs]
    lset logs 2 "level out_up=0.0.1 out_dn=0.0\n"
    char::clocked_levels $logs $level_setup $registers
} -returnCodes error -match glob -result {spice: unreadable figure 'out_up=0.0.1'*}

# LEVEL DECKS
set level_deck_setup [dict replace [char::setup vultar_pfd_1 [case clocked_netlist.sp] {REF FB} {UP DN} typ_1p20V_25C] \
    start [dict get $pfd start] registers $registers]

# Level at the end of each input's PWL and the time its last ramp ends, in ns
proc input_ends {text inputs} {
    set ends {}
    foreach pin $inputs {
        if {![regexp -line "^VIN_$pin $pin 0 PWL\\((.*)\\)\$" $text all points]} {
            error "no PWL source for $pin"
        }
        lassign [lrange [string map {n ""} $points] end-1 end] time level
        dict set ends $pin [list [expr {$level > 0.6}] $time]
    }
    return $ends
}

test clocked-level-decks-1 {each empty deck ends in its input state, each set deck raises its register's clock last} -body {
    set found {}
    foreach deck [char::clocked_level_decks $level_deck_setup $registers] {
        lassign $deck kind name text
        set ends [input_ends $text {REF FB}]
        set last [lindex [lsort -real -index {1 1} -stride 2 $ends] end-1]
        lappend found $kind $name [lindex [dict get $ends REF] 0] [lindex [dict get $ends FB] 0] [expr {$kind eq "set" ? $last : "-"}]
    }
    set found
} -result {empty !REF&!FB 0 0 - empty !REF&FB 0 1 - empty REF&!FB 1 0 - empty REF&FB 1 1 - set IQU 1 0 REF set IQD 0 1 FB}

test clocked-level-decks-2 {every level is read at least 1 ns after the last input edge, and within the run} -body {
    set found {}
    foreach deck [char::clocked_level_decks $level_deck_setup $registers] {
        lassign $deck kind name text
        set latest [tcl::mathfunc::max {*}[lmap {pin end} [input_ends $text {REF FB}] {lindex $end 1}]]
        regexp -line {^tran \S+ (\S+)n$} $text all stop
        set reads [regexp -all -inline -line {^meas tran out_\w+ FIND v\(\w+\) AT=(\S+)n$} $text]
        foreach {line read} $reads {
            lappend found [expr {$read - $latest >= 1.0 - 1e-9 && $read < $stop}]
        }
    }
    lsort -unique $found
} -result 1

# DECK
set clocked_setup [char::arc_setup [dict replace [char::setup vultar_pfd_1 [case clocked_netlist.sp] {REF FB} {UP DN} \
    typ_1p20V_25C] start {SU 0 SBU vdd}] UP rising_edge]

# A 10 ps transition is a ramp of 16.667 ps. The side input rises at 0.1 ns,
# the clock 1 ns after its ramp, on the 1 ps grid (1.117 ns). The hold is the
# ramp, 1.5 ns and 5 ns/pF x 0.3 pF, so the clock falls at 4.134 ns.
test clocked-deck-1 {the clock rises after the side input has set its register, and falls one hold later} -body {
    lassign [char::clocked_deck $clocked_setup REF {FB 1} 0.01 {0.001 0.3}] text window
    list [regexp -line {^VIN REF 0 PWL\(0 0 1.117n 0 1.13367n 1.2 4.134n 1.2 4.15067n 0\)$} $text] \
        [regexp -line {^VSIDE_FB FB 0 PWL\(0 0 0.1n 0 0.116667n 1.2\)$} $text] \
        [regexp -line {^\.ic v\(xdut.su\)=0$} $text] [regexp -line {^\.ic v\(xdut.sbu\)=1.2$} $text] \
        [dict get $window t1] [dict get $window t2]
} -result {1 1 1 1 1.117 4.134}

test clocked-deck-2 {with its side input low the clock rises at the same time} -body {
    lassign [char::clocked_deck $clocked_setup REF {FB 0} 0.01 {0.001}] text window
    list [regexp -line {^VSIDE_FB FB 0 PWL\(0 0\)$} $text] [dict get $window t1]
} -result {1 1.117}

set clear_setup [char::arc_setup [dict replace $clocked_setup registers $registers] UP clearing_edge]

# The clearing clock waits two settle times: REF rises at 0.1 ns and, with
# its side level low, falls 1 ns after its ramp, at 1.117 ns.
test clocked-deck-3 {before the clock that clears it rises, the register's own clock sets it and falls where its level is low} -body {
    lassign [char::clocked_deck $clear_setup FB {REF 0} 0.01 {0.001}] text window
    list [regexp -line {^VSIDE_REF REF 0 PWL\(0 0 0.1n 0 0.116667n 1.2 1.11667n 1.2 1.13333n 0\)$} $text] \
        [regexp -line {^VIN FB 0 PWL\(0 0 2.134n 0 } $text] [regexp {WHEN v\(UP\)=0.6 FALL=1} $text] [dict get $window t1]
} -result {1 1 1 2.134}

# With 0.3 pF the set output is given the hold of that load, 16.7 ps, 1.5 ns
# and 5 ns/pF x 0.3 pF, so the clearing clock rises at 3.117 ns.
test clocked-deck-5 {the output set before a clearing clock has the hold of the greatest load} -body {
    lindex [char::clocked_deck $clear_setup FB {REF 1} 0.01 {0.001 0.3}] 1 1
} -result 3.117

test clocked-deck-4 {a clearing arc whose output no register drives fails} -body {
    char::clocked_deck [char::arc_setup $clear_setup DN clearing_edge] FB {REF 0} 0.01 {0.001}
} -returnCodes error -result {char: no register of vultar_pfd_1 drives DN from a clock among the side inputs {REF 0}}

test clocked-start-1 {a start level is 0, vdd or a function of the inputs} -body {
    char::start_lines {SU 0 SBU vdd MU !REF MBU REF} {REF 1 FB 0} 1.2
} -result {.ic v(xdut.su)=0
.ic v(xdut.sbu)=1.2
.ic v(xdut.mu)=0
.ic v(xdut.mbu)=1.2
}

# POINTS OF A CLOCKED BATCH
set clocked_window {t1 2.0 t2 6.0 ramp 0.0125 hold 4.0 short_hold 1.0}

proc clocked_line {load args} {
    set values [dict create load [expr {$load * 1e-12}] \
        start 0.0 start_early 0.0 first 1.2 first_early 1.2 second 1.2 second_early 1.2 \
        mid1 2.10625E-09 low1 2.09E-09 high1 2.13E-09 \
        charge1 1.5E-13 ivdd1 0.0012 ivss1 0.0003 input1 6.0E-15 \
        charge2 7.0E-15 ivdd2 0.00026 ivss2 0.00008 input2 -5.4E-15]
    foreach {field value} $args {
        dict set values $field $value
    }
    set pairs {}
    dict for {field value} $values {
        lappend pairs $field=$value
    }
    return "point [join $pairs]"
}

test clocked-points-1 {the delay runs from the clock's middle to the output's, the slew from 20% to 80%} -body {
    set point [lindex [char::clocked_points [clocked_line 0.01] $clocked_setup {0.01} $clocked_window] 0]
    set rise [dict get $point edge1]
    set fall [dict get $point edge2]
    list [near [dict get $rise delay] 0.1 1e-9] [near [dict get $rise slew] 0.04 1e-9] \
        [near [dict get $rise charge] 150.0 1e-9] [near [dict get $rise supply_energy] 0.18 1e-9] \
        [near [dict get $fall input] -5.4 1e-9] [dict get $rise window] [dict get $fall window] \
        [dict get $rise rising] [dict get $fall rising]
} -result {ok ok ok ok ok 4.0 1.0 1 0}

test clocked-points-2 {an output already high before the clock rose fails} -body {
    char::clocked_points [clocked_line 0.01 start 0.7 start_early 0.7] $clocked_setup {0.01} $clocked_window
} -returnCodes error -result {char: vultar_pfd_1 UP was already high before its clock rose at typ_1p20V_25C with 0.01 pF}

test clocked-points-3 {an output that drifts just past 0.5% of VDD fails} -body {
    char::clocked_points [clocked_line 0.01 first_early 1.1939] $clocked_setup {0.01} $clocked_window
} -returnCodes error -match glob -result {char: vultar_pfd_1 UP did not settle at typ_1p20V_25C with 0.01 pF*}

test clocked-points-4 {fewer points than loads fail} -body {
    char::clocked_points [clocked_line 0.01] $clocked_setup {0.01 0.02} $clocked_window
} -returnCodes error -result {char: 1 results for 2 loads in a clocked batch of vultar_pfd_1 at typ_1p20V_25C}

test clocked-points-5 {a point without the output's rise fails} -body {
    char::clocked_points [regsub { mid1=\S+} [clocked_line 0.01] {}] $clocked_setup {0.01} $clocked_window
} -returnCodes error -match glob -result {spice: the line 'point *' has no mid1}

test clocked-points-6 {a clearing arc reads the output's fall, and an output not set before it fails} -body {
    set clear_setup [char::arc_setup [dict replace $clocked_setup registers $registers] UP clearing_edge]
    set line [clocked_line 0.01 start 1.2 start_early 1.2 first 0.0 first_early 0.0 second 0.0 second_early 0.0 \
        low1 2.13E-09 high1 2.09E-09]
    set point [lindex [char::clocked_points $line $clear_setup {0.01} $clocked_window] 0]
    list [dict get $point edge1 rising] [near [dict get $point edge1 slew] 0.04 1e-9] \
        [catch {char::clocked_points [clocked_line 0.01 first 0.0 first_early 0.0 second 0.0 second_early 0.0] \
            $clear_setup {0.01} $clocked_window} message] $message
} -result {0 ok 1 {char: vultar_pfd_1 UP was not set before the clock that clears it rose at typ_1p20V_25C with 0.01 pF}}

# TABLES OF A CLOCKED ARC
proc clocked_point {load delay energy clock_energy} {
    return [dict create load $load \
        edge1 [dict create rising 1 delay $delay slew [expr {2.0 * $delay}] charge 100.0 supply_energy $energy \
            ivdd 1.0 ivss 0.5 input 6.0 window 4.0 collector {}] \
        edge2 [dict create rising 0 charge 5.0 supply_energy $clock_energy ivdd 0.2 ivss 0.1 input -6.0 \
            window 1.0 collector {}]]
}

set pfd_leakage {!REF&!FB 1000.0 !REF&FB 1100.0 REF&!FB 1100.0 REF&FB 1200.0}
set pfd_swing {vdd 1.2 swing {UP {0.0 1.2 0} DN {0.0 1.2 0}}}

test clocked-tables-1 {each entry is the slower side state, in either order} -body {
    set slow [list [list [clocked_point 0.01 0.12 0.3 0.02] [clocked_point 0.3 0.40 0.8 0.02]]]
    set fast [list [list [clocked_point 0.01 0.10 0.2 0.03] [clocked_point 0.3 0.41 0.7 0.01]]]
    set found {}
    foreach sides [list [dict create 0 $slow 1 $fast] [dict create 0 $fast 1 $slow]] {
        set tables [dict get [char::clocked_tables {UP REF rising_edge {{FB 0} {FB 1}} {}} $sides $pfd_swing {REF FB} \
            $pfd_leakage {0.01} {0.01 0.3}] tables]
        lappend found [dict get $tables cell_rise]
    }
    set found
} -result {{{0.12 0.41}} {{0.12 0.41}}}

# Rise: 0.3 pJ less 1000 pW x 4 ns and 0.01 pF x 1.2 V x 1.2 V. Clock fall:
# 0.02 pJ less 1000 pW x 1 ns, at the least load only.
test clocked-tables-2 {the rise's energy loses leakage and the load's charge, the clock's fall only leakage} -body {
    set sides [dict create 0 [list [list [clocked_point 0.01 0.1 0.3 0.02] [clocked_point 0.3 0.4 0.9 0.05]]]]
    set tables [dict get [char::clocked_tables {UP REF rising_edge {{FB 0}} {}} $sides $pfd_swing {REF FB} \
        $pfd_leakage {0.01} {0.01 0.3}] tables]
    list [near [lindex [dict get $tables rise_power] 0 0] [expr {0.3 - 4e-6 - 0.0144}] 1e-12] \
        [near [lindex [dict get $tables clock_fall_power] 0] [expr {0.02 - 1e-6}] 1e-12] \
        [llength [dict get $tables clock_fall_power]] [dict exists $tables cell_fall]
} -result {ok ok 1 0}

# SLOWEST SIDE STATE
set dco_arcs [char::arcs {A D0 D1} Y !A]

test slowest-1 {the side state that agrees with the slowest levels is kept alone} -body {
    lindex [char::slowest_sides $dco_arcs {D0 1 D1 1}] 0 3
} -result {{D0 1 D1 1}}

test slowest-2 {levels that no side state has fail} -body {
    char::slowest_sides $dco_arcs {D0 2}
} -returnCodes error -result {char: 0 side states of A to Y agree with the slowest state {D0 2}, not one}

test slowest-3 {levels that leave two side states fail} -body {
    char::slowest_sides $dco_arcs {D0 1}
} -returnCodes error -result {char: 2 side states of A to Y agree with the slowest state {D0 1}, not one}

test clocked-tables-3 {a clearing arc fills the fall tables, and its energy keeps the load's charge} -body {
    set point [clocked_point 0.01 0.3 0.3 0.02]
    dict set point edge1 rising 0
    set sides [dict create 0 [list [list $point]]]
    set tables [dict get [char::clocked_tables {UP FB clearing_edge {{REF 0}} {}} $sides $pfd_swing {REF FB} \
        $pfd_leakage {0.01} {0.01}] tables]
    list [dict get $tables cell_fall] [dict exists $tables cell_rise] \
        [near [lindex [dict get $tables fall_power] 0 0] [expr {0.3 - 4e-6}] 1e-12]
} -result {0.3 0 ok}

# LEAKAGE OF A CLOCKED CELL
test clocked-leakage-1 {a reading that moved just inside 2% over its last third holds, one just past fails} -body {
    set setup [dict create cell vultar_pfd_1 corner typ_1p20V_25C inputs {REF FB} vdd 1.2]
    list [near [char::clocked_leakage "leak idd=1.0E-09 idd_early=1.019E-09" $setup {1 0}] 1200.0 1e-6] \
        [catch {char::clocked_leakage "leak idd=1.0E-09 idd_early=1.021E-09" $setup {1 0}} message] $message
} -result {ok 1 {char: the leakage of vultar_pfd_1 at REF&!FB, typ_1p20V_25C moved from 1.021E-09 A to 1.0E-09 A, so the state did not hold}}

test clocked-leakage-2 {a run without its reading fails, and a garbled one too} -body {
    set setup [dict create cell vultar_pfd_1 corner typ_1p20V_25C inputs {REF FB} vdd 1.2]
    list [catch {char::clocked_leakage "Circuit: leakage" $setup {0 0}} message] $message \
        [catch {char::clocked_leakage "leak idd=1.0E-0.9 idd_early=1E-9" $setup {0 0}} message] \
        [string match {spice: unreadable figure*} $message]
} -result {1 {char: the leakage run of vultar_pfd_1 at !REF&!FB, typ_1p20V_25C printed no current} 1 1}

# PINS THAT SWITCH NO OUTPUT
set still_setup [dict create cell vultar_dcodly_1 corner typ_1p20V_25C inputs {A D0} outputs Y vdd 1.2]
set still_leakage {!A&!D0 100.0 !A&D0 110.0 A&!D0 200.0 A&D0 210.0}

# A 10 ps transition from 20% to 80% is a ramp of 16.667 ps from rail to rail.
# The input rises at 0.5 ns and falls 1 ns after its ramp.
test still-deck-1 {a code input rises and falls with a 16.667 ps ramp in each of the eight states of the others} -body {
    set setup [char::setup vultar_dcodly_1 [case dcodly_stub.sp] {A D0 D1 D2} Y typ_1p20V_25C]
    lassign [char::still_deck $setup D0] text window
    list [regexp -line {^VIN D0 0 PWL\(0 0 0.5n 0 0.516667n 1.2 1.51667n 1.2 1.53333n 0\)$} $text] \
        [regexp -all -line {^echo "still state=} $text] [lrange $window 0 1] [near [lindex $window 2] 2.033333 1e-6]
} -result {1 8 {{A D1 D2} {{0 0 0} {0 0 1} {0 1 0} {0 1 1} {1 0 0} {1 0 1} {1 1 0} {1 1 1}}} ok}

test still-1 {capacitance is the charge over VDD, rise and fall averaged over the states} -body {
    set log "still state=0 input1=2.4E-15 charge1=1.2E-14 input2=-1.2E-15 charge2=0\n"
    append log "still state=1 input1=3.6E-15 charge1=0 input2=-2.4E-15 charge2=0\n"
    lassign [char::still_figures $log $still_setup D0 {{A} {{0} {1}} 4.0} $still_leakage] capacitance energies
    list [near [dict get $capacitance rise] 0.0025 1e-12] [near [dict get $capacitance fall] 0.0015 1e-12] \
        [near [dict get $capacitance least] 0.001 1e-12] [near [dict get $capacitance greatest] 0.003 1e-12] \
        [near [lindex [dict get $energies !A] 0] [expr {0.0144 - 100.0 * 2e-9}] 1e-12] [dict keys $energies]
} -result {ok ok ok ok ok {!A A}}

test still-2 {a state missing from the log fails} -body {
    char::still_figures "still state=0 input1=2.4E-15 charge1=0 input2=-1.2E-15 charge2=0\n" $still_setup D0 \
        {{A} {{0} {1}} 4.0} $still_leakage
} -returnCodes error -result {char: 1 results for 2 states of the inputs beside D0 of vultar_dcodly_1 at typ_1p20V_25C}

test still-3 {a garbled charge fails} -body {
    char::still_figures "still state=0 input1=2.4E-15 charge1=x input2=-1.2E-15 charge2=0\n" $still_setup D0 \
        {{A} {{0}} 4.0} $still_leakage
} -returnCodes error -match glob -result {spice: unreadable figure 'charge1=x'*}

# LIBERTY OF A CLOCKED CELL
proc clocked_result {} {
    set rise {{0.1 0.4} {0.12 0.42}}
    set tables [dict create cell_rise $rise rise_transition $rise rise_power $rise clock_fall_power {0.01 0.012} \
        ipeak_vdd_rise $rise ipeak_vss_rise $rise charge_vdd_rise $rise ic_rise $rise]
    set arcs {}
    foreach {output clock} {UP REF DN FB} {
        lappend arcs [dict create output $output related $clock sense rising_edge when "" tables $tables supply {}]
    }
    set capacitance [dict create REF {rise 0.005 fall 0.005 capacitance 0.005} FB {rise 0.005 fall 0.005 capacitance 0.005}]
    set corner [dict create vdd 1.2 temp 25 leakage $::pfd_leakage swing {} arcs $arcs capacitance $capacitance pin_power {}]
    return [dict create cell vultar_pfd_1 inputs {REF FB} outputs {UP DN} functions {UP IQU DN IQD} \
        registers $::registers internal {RST {IQU & IQD}} max_capacitance 0.3 transitions {0.01 0.1} loads {0.001 0.3} \
        corners [dict create typ_1p20V_25C $corner]]
}

test clocked-liberty-1 {each register is an ff cleared by the internal pin RST, and each clock is marked} -body {
    set text [liberty::cell_text [clocked_result] typ_1p20V_25C 100.0]
    list [regexp {ff \(IQU, IQUN\) \{\s+clocked_on : "REF";\s+next_state : "1";\s+clear : "RST";} $text] \
        [regexp {pin \(RST\) \{\s+direction : "internal";\s+function : "IQU & IQD";} $text] \
        [regexp {pin \(REF\) \{\s+direction : "input";\s+clock : true;} $text] \
        [regexp -all {timing_type : rising_edge;} $text] [regexp -all {cell_fall} $text] \
        [regexp -all {fall_power \(clock_energy_2\)} $text] [regexp -all {vultar_ipeak_vdd_fall_ma} $text]
} -result {1 1 1 2 0 2 0}

test clocked-liberty-2 {a code input's own energy is written per state of the other inputs} -body {
    set result [clocked_result]
    dict set result corners typ_1p20V_25C pin_power REF {!FB {0.002 0.001} FB {0.003 0.0015}}
    set text [liberty::cell_text $result typ_1p20V_25C 100.0]
    list [regexp {internal_power \(\) \{\s+when : "FB";\s+rise_power \(scalar\) \{\s+values \("0.003"\);} $text] \
        [regexp {fall_power \(scalar\) \{\s+values \("0.001"\);} $text]
} -result {1 1}

test clocked-liberty-3 {a clock power row of the wrong length fails} -body {
    set result [clocked_result]
    set arcs [dict get $result corners typ_1p20V_25C arcs]
    lset arcs 0 [dict replace [lindex $arcs 0] tables [dict replace [dict get [lindex $arcs 0] tables] clock_fall_power {0.01}]]
    dict set result corners typ_1p20V_25C arcs $arcs
    liberty::cell_text $result typ_1p20V_25C 100.0
} -returnCodes error -result {liberty: fall_power has 1 values for 2 transitions}

test clocked-liberty-4 {a clock that clears an output is a rising_edge arc with fall tables alone} -body {
    set result [clocked_result]
    set arcs [dict get $result corners typ_1p20V_25C arcs]
    set fall {{0.3 0.5} {0.32 0.52}}
    lappend arcs [dict create output UP related FB sense clearing_edge when "" supply {} tables [dict create \
        cell_fall $fall fall_transition $fall fall_power $fall clock_fall_power {0.01 0.012} ipeak_vdd_fall $fall \
        ipeak_vss_fall $fall charge_vdd_fall $fall ic_fall $fall]]
    dict set result corners typ_1p20V_25C arcs $arcs
    set text [liberty::cell_text $result typ_1p20V_25C 100.0]
    list [regexp {related_pin : "FB";\s+timing_sense : non_unate;\s+timing_type : rising_edge;\s+cell_fall} $text] \
        [regexp -all {cell_fall} $text] [regexp -all {vultar_ipeak_vdd_fall_ma} $text] \
        [regexp -all {fall_power \(clock_energy_2\)} $text]
} -result {1 1 1 2}

# The two clocks of the case differ in clock-fall energy, and the clearing
# arcs carry a third and fourth value that no clock pin may take
proc clock_fall_values {result} {
    set text [liberty::cell_text $result typ_1p20V_25C 100.0]
    set found {}
    foreach pin {REF FB} {
        set first [string first "    pin ($pin) " $text]
        set group [string range $text $first [string first "\n    \}\n" $text $first]]
        if {$first < 0 || ![regexp {fall_power \(clock_energy_2\) \{[^\}]*values \("([^"]*)"\);} $group all values]} {
            error "no clock-fall power under pin $pin"
        }
        lappend found $pin $values
    }
    return $found
}

test clocked-liberty-5 {each clock pin carries the clock-fall energy of its own register's arc, in either arc order} -body {
    set result [char::read_result [case pfd_clock_fall.result]]
    set reversed $result
    dict set reversed corners typ_1p20V_25C arcs [lreverse [dict get $result corners typ_1p20V_25C arcs]]
    list [clock_fall_values $result] [clock_fall_values $reversed]
} -result {{REF {0.0101, 0.0121} FB {0.0203, 0.0243}} {REF {0.0101, 0.0121} FB {0.0203, 0.0243}}}

test clocked-read-1 {a rising_edge group without cell_fall reads, a combinational one does not} -body {
    set outputs [liberty::read [case clocked_pfd.lib] vultar_pfd_1]
    set arc [lindex [dict get $outputs UP arcs] 0]
    list [dict get $arc timing_type] [dict exists $arc cell_fall] \
        [catch {liberty::read [case clocked_no_fall.lib] vultar_pfd_1} message] \
        [string match {*the timing group from REF to vultar_pfd_1/UP has no cell_fall} $message]
} -result {rising_edge 0 1 1}

test clocked-verilog-1 {each register is an always block cleared by the held RST, with a posedge specify path} -body {
    set text [liberty::verilog_text vultar_pfd_1 $pfd [case clocked_pfd.lib]]
    list [regexp {reg IQU = 1'b0;} $text] [regexp {reg RST = 1'b0;} $text] \
        [regexp {always @\(posedge REF or posedge RST\)\s+if \(RST\) IQU <= 1'b0;\s+else IQU <= 1'b1;} $text] \
        [regexp {\(posedge REF => \(UP \+: 1'b1\)\) = \(0.5\);} $text] [regexp {assign DN = IQD;} $text]
} -result {1 1 1 1 1}

# RESET WINDOW
set window_scratch [file join $root build tests clocked]
file delete -force $window_scratch
file mkdir $window_scratch

set window_setup [dict create cell vultar_pfd_1 corner typ_1p20V_25C kit [spice::kit] netlist /dev/null \
    ports {REF FB UP DN VDD VSS} inputs {REF FB} outputs {UP DN} vdd 1.2 registers $registers \
    start [dict get $pfd start]]

proc source_line {text name} {
    regexp -line "^$name .*$" $text line
    return $line
}

test window-deck-1 {both clocks rise together and fall half a period later, and the clock under test rises again one period after} -body {
    set text [char::window_deck $window_setup REF 0.01 2.0 0.3]
    list [source_line $text VIN_REF] [source_line $text VIN_FB] [source_line $text C_UP] [source_line $text C_DN] \
        [regexp {meas tran level FIND v\(up\) AT=4.11667n} $text] [regexp {tran 1p 4.16667n} $text]
} -result {{VIN_REF REF 0 PWL(0 0 0.1n 0 0.116667n 1.2 1.1n 1.2 1.11667n 0 2.1n 0 2.11667n 1.2)} {VIN_FB FB 0 PWL(0 0 0.1n 0 0.116667n 1.2 1.1n 1.2 1.11667n 0)} {C_UP UP 0 0.3p} {C_DN DN 0 0.3p} 1 1}

test window-deck-2 {the FB run reads DN, and a short period is read after the bracket's longest} -body {
    set text [char::window_deck $window_setup FB 0.01 0.8 0.3]
    list [regexp {meas tran level FIND v\(dn\) AT=4.1n} $text] [regexp -line {^VIN_REF REF 0 PWL\(0 0 0.1n 0 0.116667n 1.2 0.5n 1.2 0.516667n 0\)$} $text]
} -result {1 1}

test window-deck-3 {a period shorter than two clock ramps fails, one just longer does not} -body {
    list [catch {char::window_deck $window_setup REF 0.1768 0.589 0.3} message] $message \
        [catch {char::window_deck $window_setup REF 0.1768 0.5895 0.3}]
} -result {1 {char: a period of 0.589 ns is shorter than two clock ramps of 0.294667 ns} 0}

test window-deck-4 {a clock that sets no register fails} -body {
    char::window_deck [dict replace $window_setup inputs {REF FB CK}] CK 0.01 2.0 0.3
} -returnCodes error -result {char: no register of vultar_pfd_1 is clocked by CK}

test window-taken-1 {a level just past 80% of VDD is taken, one just under 20% lost, between fails} -body {
    list [char::window_taken "window level=0.9601\n" $window_setup run] \
        [char::window_taken "window level=0.2399\n" $window_setup run] \
        [catch {char::window_taken "window level=0.9599\n" $window_setup run} message] $message \
        [catch {char::window_taken "window level=0.2401\n" $window_setup run}]
} -result {1 0 1 {char: the window run run ended with its output at 0.9599 V, between the rails} 1}

test window-taken-2 {a run without its level fails, and a garbled one too} -body {
    list [catch {char::window_taken "tran done\n" $window_setup run} message] $message \
        [catch {char::window_taken "window level=abc\n" $window_setup run} message] $message
} -result {1 {char: the window run run printed no level} 1 {spice: unreadable figure 'level=abc' in the line 'window level=abc'}}

test window-halve-1 {a taken middle becomes the upper end, a lost one the lower} -body {
    list [char::window_halve {1.0 2.0} 1.5 1] [char::window_halve {1.0 2.0} 1.5 0]
} -result {{1.0 1.5} {1.5 2.0}}

# The runs are stood in for by a stub that sets the register once the period
# reaches the threshold of its clock
proc stub_search {thresholds body} {
    set ::stub_thresholds $thresholds
    rename char::run_batches saved_run_batches
    proc char::run_batches {folder_root batches} {
        set logs {}
        foreach batch $batches {
            lassign $batch name text
            regexp {\* vultar_pfd_1 (\w+) again ([0-9.]+) ns} $text all clock period
            set level [expr {$period >= [dict get $::stub_thresholds $clock] ? 1.2 : 0.0}]
            dict set logs [file join $folder_root $name] "window level=$level\n"
        }
        return $logs
    }
    set status [catch {uplevel 1 $body} result]
    rename char::run_batches {}
    rename saved_run_batches char::run_batches
    return -code $status $result
}

test window-search-1 {each clock's least period is found within the resolution at both transitions} -body {
    stub_search {REF 1.6 FB 2.3} {
        set searches [char::window_search $window_scratch [dict create typ_1p20V_25C $window_setup] 0.3]
    }
    set found {}
    dict for {clock transitions} [dict get $searches typ_1p20V_25C] {
        dict for {transition search} $transitions {
            lassign $search lo hi
            lappend found $clock $transition [expr {$lo < [dict get {REF 1.6 FB 2.3} $clock] && $hi >= [dict get {REF 1.6 FB 2.3} $clock] && $hi - $lo <= 0.025}]
        }
    }
    set found
} -result {REF 0.01 1 REF 0.1768 1 FB 0.01 1 FB 0.1768 1}

test window-search-2 {a clock edge taken at the bracket's shortest period fails} -body {
    stub_search {REF 0.5 FB 2.0} {
        char::window_search $window_scratch [dict create typ_1p20V_25C $window_setup] 0.3
    }
} -returnCodes error -match glob -result {char: the clock edge of REF at 0.8 ns, typ_1p20V_25C, transition 0.01 ns was taken, so the bracket holds no window*}

test window-search-3 {a clock edge lost at the bracket's longest period fails} -body {
    stub_search {REF 1.6 FB 4.5} {
        char::window_search $window_scratch [dict create typ_1p20V_25C $window_setup] 0.3
    }
} -returnCodes error -match glob -result {char: the clock edge of FB at 4 ns, typ_1p20V_25C, transition 0.01 ns was lost, so the window is longer than the bracket*}

test min-periods-1 {the greater least period over the transitions, in either order, takes the margin and rounds up to 10 ps} -body {
    list [char::min_periods {REF {0.01 {1.55 1.6} 0.1768 {1.58 1.62}}}] \
        [char::min_periods {REF {0.01 {1.58 1.62} 0.1768 {1.55 1.6}}}] \
        [char::min_periods {FB {0.01 {1.55 1.6}}}] [char::min_periods {FB {0.01 {1.55 1.6001}}}]
} -result {{REF 1.71} {REF 1.71} {FB 1.68} {FB 1.69}}

test clocked-liberty-6 {a clock pin carries its corner's min_period, and a result without one writes none} -body {
    set result [clocked_result]
    set plain [liberty::cell_text $result typ_1p20V_25C 100.0]
    dict set result corners typ_1p20V_25C min_period {REF 1.71 FB 1.74}
    set text [liberty::cell_text $result typ_1p20V_25C 100.0]
    list [regexp {pin \(REF\) \{\s+direction : "input";\s+clock : true;\s+min_period : 1.71;} $text] \
        [regexp {pin \(FB\) \{\s+direction : "input";\s+clock : true;\s+min_period : 1.74;} $text] \
        [regexp -all {min_period} $plain]
} -result {1 1 0}

# A copy of the case Liberty with the clocks' min_period lines replaced
proc period_case {name ref fb} {
    set handle [open [case clocked_pfd.lib]]
    set text [read $handle]
    close $handle
    set text [string map [list "min_period : 1.7;" $ref "min_period : 1.9;" $fb] $text]
    set path [file join $::window_scratch $name.lib]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test clocked-read-2 {min_period of each clock pin is read in ns, also from a library in ps} -body {
    set ps [period_case picoseconds "min_period : 1700;" "min_period : 1900;"]
    set handle [open $ps]
    set text [string map {{time_unit : "1ns";} {time_unit : "1ps";}} [read $handle]]
    close $handle
    set handle [open $ps w]
    puts -nonewline $handle $text
    close $handle
    list [liberty::min_periods [case clocked_pfd.lib] vultar_pfd_1] \
        [dict map {pin value} [liberty::min_periods $ps vultar_pfd_1] {format %.6g $value}] \
        [liberty::min_periods [period_case none "" ""] vultar_pfd_1]
} -result {{REF 1.7 FB 1.9} {REF 1.7 FB 1.9} {}}

test clocked-read-3 {a garbled or negative min_period fails} -body {
    list [catch {liberty::min_periods [period_case garbled "min_period : 1.7x;" "min_period : 1.9;"] vultar_pfd_1} message] \
        [string match {*min_period of vultar_pfd_1/REF '1.7x' is not a number} $message] \
        [catch {liberty::min_periods [period_case negative "min_period : 1.7;" "min_period : -1.9;"] vultar_pfd_1} message] \
        [string match {*min_period of vultar_pfd_1/FB is -1.9} $message]
} -result {1 1 1 1}

test clocked-verilog-2 {RST is held for the greater min_period of the clocks, in either order} -body {
    set first [liberty::verilog_text vultar_pfd_1 $pfd [case clocked_pfd.lib]]
    set second [liberty::verilog_text vultar_pfd_1 $pfd [period_case swapped "min_period : 1.9;" "min_period : 1.7;"]]
    list [regexp {reg RST = 1'b0;} $first] [regexp {parameter real RESET_WINDOW = 1.9;} $first] \
        [regexp {parameter real RESET_WINDOW = 1.9;} $second] \
        [regexp {always @\(posedge \(IQU & IQD\)\) begin\s+RST = 1'b1;\s+#\(RESET_WINDOW\) RST = 1'b0;\s+end} $first]
} -result {1 1 1 1}

test clocked-verilog-3 {a clock without min_period fails} -body {
    liberty::verilog_text vultar_pfd_1 $pfd [period_case fb_only "" "min_period : 1.9;"]
} -returnCodes error -match glob -result {liberty: the clock REF of vultar_pfd_1 has no min_period in *fb_only.lib}

# The generated model in Icarus: after a pair at 10 ns, a REF edge 1.85 ns
# later falls inside the 1.9 ns window and is lost, one 1.95 ns later counts
test clocked-verilog-4 {the model loses a clock edge inside its window and counts one after it} -body {
    set model [file join $window_scratch model.v]
    set handle [open $model w]
    puts -nonewline $handle [liberty::verilog_text vultar_pfd_1 $pfd [case clocked_pfd.lib]]
    close $handle
    set ends {}
    foreach gap {1.85 1.95} {
        set bench [file join $window_scratch bench_$gap.v]
        set handle [open $bench w]
        puts $handle "`timescale 1ns / 1ps
module bench;
    reg REF = 1'b0;
    reg FB = 1'b0;
    wire UP, DN;
    vultar_pfd_1 dut (.UP(UP), .DN(DN), .REF(REF), .FB(FB));
    initial begin
        #10 REF = 1'b1; FB = 1'b1;
        #0.3 REF = 1'b0; FB = 1'b0;
        #[expr {$gap - 0.3}] REF = 1'b1;
        #3 \$display(\"UP %b DN %b\", UP, DN);
        \$finish;
    end
endmodule"
        close $handle
        exec iverilog -g2012 -o [file join $window_scratch bench_$gap.vvp] $bench $model
        lappend ends [lindex [split [exec vvp -n [file join $window_scratch bench_$gap.vvp]] \n] 0]
    }
    set ends
} -result {{UP 0 DN 0} {UP 1 DN 0}}

# OpenSTA's check of the built Liberty: REF and FB clocks 10 ps under the
# lesser min_period are reported, 10 ps over the greater are not
proc sta_violators {liberty period} {
    set folder [file join $::window_scratch sta_$period]
    file mkdir $folder
    set handle [open [file join $folder top.v] w]
    puts $handle "module top (ref_clock, fb_clock, up, dn);
    input ref_clock, fb_clock;
    output up, dn;
    vultar_pfd_1 pfd (.REF(ref_clock), .FB(fb_clock), .UP(up), .DN(dn));
endmodule"
    close $handle
    set handle [open [file join $folder run.tcl] w]
    puts $handle "read_liberty $liberty
read_verilog [file join $folder top.v]
link_design top
create_clock -name reference -period $period \[get_ports ref_clock\]
create_clock -name feedback -period $period \[get_ports fb_clock\]
report_check_types -min_period -violators"
    close $handle
    set output [exec sta -no_init -exit [file join $folder run.tcl] 2>@1]
    return [lsort [regexp -all -inline {pfd/\w+(?=\s+[0-9.]+\s+[0-9.]+\s+-[0-9.]+ \(VIOLATED\))} $output]]
}

test clocked-sta-1 {OpenSTA reports REF and FB clocks just under the built min_period, and none just over} -body {
    set liberty [file join $root build lib vultar_typ_1p20V_25C.lib]
    set periods [liberty::min_periods $liberty vultar_pfd_1]
    set least [tcl::mathfunc::min {*}[dict values $periods]]
    set greatest [tcl::mathfunc::max {*}[dict values $periods]]
    list [dict keys $periods] [sta_violators $liberty [expr {$least - 0.01}]] [sta_violators $liberty [expr {$greatest + 0.01}]]
} -result {{REF FB} {pfd/FB pfd/REF} {}}

cleanupTests
