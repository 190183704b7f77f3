package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set scratch [file join $root build tests supply]
file delete -force $scratch
file mkdir $scratch

source [file join $root benches supply.tcl]
corners::load [file join $root signoff vultar.limits.toml]

set typical [file join $cases supply_typ.lib]
set stub [file join $cases supply_stub.sp]
set extracted [file join $root build extracted vultar_binv_1.spice]
set positions {rise_fast rise_slow fall_fast fall_slow}

# HELPERS

# A copy of the test Liberty with some of its text replaced
proc liberty_case {name changes} {
    global typical scratch
    set handle [open $typical]
    set text [read $handle]
    close $handle
    set changed [string map $changes $text]
    if {$changed eq $text} {
        error "liberty_case $name: nothing was replaced"
    }
    set path [file join $scratch $name.lib]
    set handle [open $path w]
    puts -nonewline $handle $changed
    close $handle
    return $path
}

# The test Liberty with two transitions, 0.05 ns (14.4 V/ns) and 0.2 ns (3.6 V/ns)
proc two_transitions {} {
    return [liberty_case two_transitions {"0.01, 0.0261, 0.0679, 0.177, 0.461, 1.2" "0.05, 0.2"}]
}

# Header for the stub: the typical corner's models without the kit's npn13G2,
# VDD, and the stub's currents (A), zero where not given
proc stub_header {name currents} {
    global scratch positions
    set params [dict create stub_split 8 stub_resistor 1e12]
    foreach lead {vdd vss q1 q2} {
        foreach position $positions {
            dict set params ${lead}_$position 0
        }
    }
    set params [dict merge $params $currents]
    set text "* $name\n"
    foreach line [split [corners::models typ_1p20V_25C [spice::kit]] \n] {
        if {![string match *cornerHBT* $line]} {
            append text $line\n
        }
    }
    append text ".param vdd=1.2\n"
    dict for {param value} $params {
        append text ".param $param=$value\n"
    }
    set path [file join $scratch $name.header.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A stub netlist written by the test, for the failing cases
proc netlist_case {name text} {
    global scratch
    set path [file join $scratch $name.sp]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# Runs the bench as sign-off does. Returns its exit code, its figures as a dict
# and its standard error.
proc bench {name liberty header netlist {vdd 1.2}} {
    global root scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set out [file join $scratch $name.out]
    set err [file join $scratch $name.err]
    set status [catch {exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$folder \
        SIGNOFF_VDD=$vdd SIGNOFF_CORNER=typ_1p20V_25C \
        [info nameofexecutable] [file join $root benches supply.tcl] -liberty $liberty vultar_binv_1 \
        >$out 2>$err} message options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "bench $name did not start: $message"
        }
        set code [lindex $errorcode 2]
    }
    set figures [dict create]
    set handle [open $out]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line all figure value]} {
            dict set figures $figure $value
        } elseif {[string trim $line] ne ""} {
            error "bench $name printed '$line'"
        }
    }
    close $handle
    set handle [open $err]
    set message [string trim [read $handle]]
    close $handle
    return [list $code $figures $message]
}

# Figures of a run that must pass
proc bench_figures {name liberty header netlist} {
    lassign [bench $name $liberty $header $netlist] code figures message
    if {$code} {
        error "bench $name failed: $message"
    }
    return $figures
}

# Exit code, number of figures and the first line of standard error of a run that must fail
proc bench_failure {name liberty header netlist {vdd 1.2}} {
    lassign [bench $name $liberty $header $netlist $vdd] code figures message
    return [list $code [dict size $figures] [lindex [split $message \n] 0]]
}

# ok, or the figure with the value it should have had
proc near {figures figure expected tolerance} {
    set value [dict get $figures $figure]
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$figure = $value, not $expected"
}

# LIBERTY READER

test liberty-1 {the test Liberty gives max_capacitance and the grid of its one arc} -body {
    set outputs [liberty::read $typical vultar_binv_1]
    set arc [lindex [dict get $outputs Y arcs] 0]
    list [dict keys $outputs] [dict get $outputs Y max_capacitance] [dict get $arc related_pin] \
        [dict get $arc index_1] [lindex [dict get $arc index_2] end]
} -result {Y 0.085 A {0.01 0.0261 0.0679 0.177 0.461 1.2} 0.085}

test liberty-2 {the kit's own Liberty reads the same way} -body {
    set path [file join [spice::kit] libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set outputs [liberty::read $path sg13g2_buf_16]
    set arc [lindex [dict get $outputs X arcs] 0]
    list [dict get $outputs X max_capacitance] [dict get $arc related_pin] [llength [dict get $arc index_1]] \
        [lindex [dict get $arc index_1] 0] [lindex [dict get $arc index_2] end]
} -result {4.8 A 7 0.0186 4.8}

# Values copied from the first row of the kit's sg13g2_buf_16 tables
test liberty-transitions {rise and fall transition tables are read under their own names} -body {
    set path [file join [spice::kit] libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set arc [lindex [dict get [liberty::read $path sg13g2_buf_16] X arcs] 0]
    list [lindex [dict get $arc rise_transition] 0 end] [lindex [dict get $arc fall_transition] 0 end]
} -result {1.22662 0.922328}

test liberty-3 {picoseconds and femtofarads are read as ns and pF} -body {
    set path [liberty_case units {{time_unit : "1ns"} {time_unit : "1ps"} {(1,pf)} {(1,ff)}}]
    set outputs [liberty::read $path vultar_binv_1]
    set arc [lindex [dict get $outputs Y arcs] 0]
    list [dict get $outputs Y max_capacitance] [lindex [dict get $arc index_1] end] [lindex [dict get $arc index_2] end]
} -result {8.5e-5 0.0012 8.5e-5}

test liberty-4 {a cell_rise without index_1 takes its template's} -body {
    set index "          index_1 (\"0.01, 0.0261, 0.0679, 0.177, 0.461, 1.2\");\n"
    set path [liberty_case template [list "cell_rise (TIMING_DELAY_6x7) \{\n$index" "cell_rise (TIMING_DELAY_6x7) \{\n"]]
    set outputs [liberty::read $path vultar_binv_1]
    dict get [lindex [dict get $outputs Y arcs] 0] index_1
} -result {0.01 0.0261 0.0679 0.177 0.461 1.2}

test liberty-5 {a missing file fails} -body {
    liberty::read [file join $scratch none.lib] vultar_binv_1
} -returnCodes error -match glob -result {liberty: */none.lib is missing}

test liberty-6 {a missing cell fails} -body {
    liberty::read $typical vultar_bbuf_1
} -returnCodes error -match glob -result {liberty: */supply_typ.lib has no cell vultar_bbuf_1}

test liberty-7 {a cell without an output pin fails} -body {
    liberty::read [liberty_case no_output {{direction : "output";} {direction : "input";}}] vultar_binv_1
} -returnCodes error -match glob -result {liberty: */no_output.lib: cell vultar_binv_1 has no output pin}

test liberty-8 {an output pin without max_capacitance fails} -body {
    liberty::read [liberty_case no_limit {{max_capacitance : 0.085;} {}}] vultar_binv_1
} -returnCodes error -match glob -result {liberty: */no_limit.lib line 44: pin Y of vultar_binv_1 has no max_capacitance}

test liberty-9 {a garbled transition fails with its line} -body {
    liberty::read [liberty_case garbled_index {{"0.01, 0.0261,} {"0.01, 0.02G1,}}] vultar_binv_1
} -returnCodes error -match glob -result {liberty: */garbled_index.lib line 54: index_1 of cell_rise from A to vultar_binv_1/Y '0.02G1' is not a number}

test liberty-10 {a garbled max_capacitance fails} -body {
    liberty::read [liberty_case garbled_limit {{max_capacitance : 0.085;} {max_capacitance : 0,085;}}] vultar_binv_1
} -returnCodes error -match glob -result {liberty: */garbled_limit.lib line 48: max_capacitance of vultar_binv_1/Y '0 , 085' is not a number}

test liberty-11 {a group left open fails} -body {
    liberty::read [liberty_case open_group [list "capacitance : 0;\n    \}" "capacitance : 0;"]] vultar_binv_1
} -returnCodes error -match glob -result {liberty: *open_group.lib line 3: group 'library' is not closed}

# WORST PICKS ON THE STUB
# Each lead or collector current is set by the stub for each edge of A and each
# of the two transitions. In each run one position carries a current just past
# its limit (6.01 mA on VDD, 6.02 mA on VSS, 3.51 mA in each npn) and the other
# three sit just below it. Over the four runs every current takes every position,
# so each worst pick is seen at both transitions and both edges, in both orders.
# The VSS current is the largest, so the worst transition is the one of its position.

proc latin_run {run} {
    global positions
    set currents [dict create]
    foreach lead {vdd vss q1 q2} worst {6.01m 6.02m 3.51m 3.51m} below {5.99m 5.99m 3.49m 3.49m} shift {0 1 2 3} {
        set chosen [lindex $positions [expr {($run + $shift) % 4}]]
        foreach position $positions {
            dict set currents ${lead}_$position [expr {$position eq $chosen ? $worst : $below}]
        }
    }
    set figures [bench_figures latin_$run [two_transitions] [stub_header latin_$run $currents] $::stub]
    set vss_position [lindex $positions [expr {($run + 1) % 4}]]
    set transition [expr {[string match *fast $vss_position] ? 0.05 : 0.2}]
    list [near $figures ipeak_vdd_ma 6.01 1e-3] [near $figures droop_mv 60.1 1e-2] \
        [near $figures ipeak_vss_ma 6.02 1e-3] [near $figures bounce_mv 60.2 1e-2] \
        [near $figures q1_ic_ma 3.51 1e-3] [near $figures q2_ic_ma 3.51 1e-3] \
        [near $figures worst_transition_ns $transition 1e-9]
}

test worst-1 {VDD worst at the fast rise, VSS at the slow rise, Q1 at the fast fall, Q2 at the slow fall} -body {
    latin_run 0
} -result {ok ok ok ok ok ok ok}

test worst-2 {VDD worst at the slow rise, VSS at the fast fall, Q1 at the slow fall, Q2 at the fast rise} -body {
    latin_run 1
} -result {ok ok ok ok ok ok ok}

test worst-3 {VDD worst at the fast fall, VSS at the slow fall, Q1 at the fast rise, Q2 at the slow rise} -body {
    latin_run 2
} -result {ok ok ok ok ok ok ok}

test worst-4 {VDD worst at the slow fall, VSS at the fast rise, Q1 at the slow rise, Q2 at the fast fall} -body {
    latin_run 3
} -result {ok ok ok ok ok ok ok}

# HAND CALCULATIONS ON THE STUB

# A 230 ohm resistor from VDD to VSS behind two 10 ohm leads draws
# 1.2 / 250 = 4.8 mA, which drops 48 mV in each lead.
test hand-1 {a resistor's peak current is V / R} -body {
    set header [stub_header resistor {stub_resistor 230}]
    set figures [bench_figures resistor [two_transitions] $header $stub]
    list [near $figures ipeak_vdd_ma 4.8 1e-4] [near $figures ipeak_vss_ma 4.8 1e-4] \
        [near $figures droop_mv 48.0 1e-3] [near $figures bounce_mv 48.0 1e-3]
} -result {ok ok ok ok}

# Y rises on a falling A: 3 mA for 0.05 / 0.6 ns is 250 fC, 1 mA for 0.2 / 0.6 ns
# is 333.3 fC. Y falls on a rising A: 2 mA gives 166.7 fC and 0.2 mA 66.7 fC.
test hand-2 {the charge per output edge is the VDD current times the ramp, the larger of the two transitions} -body {
    set header [stub_header charge {vdd_fall_fast 3m vdd_fall_slow 1m vdd_rise_fast 2m vdd_rise_slow 0.2m}]
    set figures [bench_figures charge [two_transitions] $header $stub]
    list [near $figures charge_rise_fc 333.33 1.0] [near $figures charge_fall_fc 166.67 0.5]
} -result {ok ok}

test hand-3 {the kit buffers are reported beside the cell} -body {
    set figures [bench_figures buffers [two_transitions] [stub_header buffers {}] $stub]
    set missing {}
    foreach prefix {buf8 buf16} {
        foreach figure {ipeak_vdd_ma ipeak_vss_ma droop_mv bounce_mv} {
            if {![dict exists $figures ${prefix}_$figure] || [dict get $figures ${prefix}_$figure] <= 0} {
                lappend missing ${prefix}_$figure
            }
        }
    }
    set missing
} -result {}

# FAILING INPUTS
# Each must exit 1, print no figure and say why on standard error.

test input-1 {a missing Liberty fails} -body {
    bench_failure no_liberty [file join $scratch none.lib] [stub_header no_liberty {}] $stub
} -match glob -result {1 0 {supply: liberty: */none.lib is missing}}

test input-2 {a Liberty without max_capacitance fails} -body {
    bench_failure no_limit [liberty_case bench_no_limit {{max_capacitance : 0.085;} {}}] [stub_header no_limit {}] $stub
} -match glob -result {1 0 {supply: liberty: *pin Y of vultar_binv_1 has no max_capacitance}}

test input-3 {a garbled transition fails} -body {
    bench_failure garbled [liberty_case bench_garbled {{0.177, 0.461} {0.177, 0..461}}] [stub_header garbled {}] $stub
} -match glob -result {1 0 {supply: liberty: *index_1 of cell_rise from A to vultar_binv_1/Y '0..461' is not a number}}

test input-4 {a failing ngspice run fails} -body {
    set netlist [netlist_case unknown_device ".subckt vultar_binv_1 A Y VDD VSS\nXBAD A Y no_such_cell\n.ends"]
    bench_failure ngspice_error [two_transitions] [stub_header ngspice_error {}] $netlist
} -match glob -result {1 0 {supply: spice: ngspice failed in */supply_vultar_binv_1 *}}

test input-5 {an npn13g2 without the device that the bench probes fails} -body {
    set handle [open $stub]
    set text [string map {"Qnpn13g2 collector" "Qother collector"} [read $handle]]
    close $handle
    bench_failure no_probe [two_transitions] [stub_header no_probe {}] [netlist_case no_probe $text]
} -match glob -result {1 0 {supply: spice: ngspice failed in */supply_vultar_binv_1 *}}

test input-6 {an output that never reaches a rail fails} -body {
    set netlist [netlist_case stuck ".subckt vultar_binv_1 A Y VDD VSS\nBY Y 0 V = 0.6\nRLOAD VDD VSS 1meg\n.ends"]
    bench_failure stuck [two_transitions] [stub_header stuck {}] $netlist
} -match glob -result {1 0 {supply: the output of vultar_binv_1 stood at 0.600 V *not settled to a rail}}

test input-7 {a netlist without the cell fails} -body {
    set netlist [netlist_case no_cell ".subckt vultar_bbuf_1 A Y VDD VSS\nRLOAD VDD VSS 1meg\n.ends"]
    bench_failure no_cell [two_transitions] [stub_header no_cell {}] $netlist
} -match glob -result {1 0 {supply: */no_cell.sp has no .subckt vultar_binv_1}}

test input-8 {a garbled supply voltage fails} -body {
    bench_failure bad_vdd [two_transitions] [stub_header bad_vdd {}] $stub 1.2V
} -result {1 0 {supply: SIGNOFF_VDD is '1.2V', not a voltage}}

# Runs spice::signoff_environment with the given variables set, and nothing else
proc environment_result {names settings} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $settings
    set code [catch {spice::signoff_environment $names} result]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    return [list $code $result]
}

test environment-1 {an unset or empty variable fails, and SIGNOFF_CORNER is asked only where named} -body {
    set good [list SIGNOFF_HEADER $stub SIGNOFF_NETLIST $stub SIGNOFF_DIR /tmp SIGNOFF_VDD 1.08]
    set names {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}
    list [environment_result $names $good] [environment_result [linsert $names end SIGNOFF_CORNER] $good] \
        [environment_result $names [dict replace $good SIGNOFF_DIR ""]]
} -result {{0 1.08} {1 {SIGNOFF_CORNER is not set}} {1 {SIGNOFF_DIR is not set}}}

test environment-2 {a missing netlist, a zero and a garbled VDD fail} -body {
    set good [list SIGNOFF_HEADER $stub SIGNOFF_NETLIST $stub SIGNOFF_DIR /tmp SIGNOFF_VDD 1.2]
    set names {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}
    list [environment_result $names [dict replace $good SIGNOFF_NETLIST /nonexistent/cells.spice]] \
        [environment_result $names [dict replace $good SIGNOFF_VDD 0]] \
        [environment_result $names [dict replace $good SIGNOFF_VDD 1.2V]]
} -result {{1 {SIGNOFF_NETLIST names /nonexistent/cells.spice, which is missing}} {1 {SIGNOFF_VDD is '0', not a voltage}} {1 {SIGNOFF_VDD is '1.2V', not a voltage}}}

# CELLS WITH MORE INPUTS OR A SLOWER OUTPUT
test ties-1 {inputs the bench does not drive are tied all low, then all high} -body {
    list [supply::tie_states {}] [supply::tie_states {D0 D1}]
} -result {{{}} {{D0 0 D1 0} {D0 1 D1 1}}}

test ties-2 {a tied input gets a source of its level, beside the driven one} -body {
    set sources [supply::sources [supply::schedule {0.01} 0.001] 1.2 {D0 1 D1 0}]
    list [dict keys $sources] [dict get $sources pin_d0] [dict get $sources pin_d1]
} -result {{a pin_d0 pin_d1} 1.2 0.0}

test ties-3 {a port that is neither driven, loaded, tied nor a supply fails} -body {
    supply::connections vultar_dcodly_1 {A D0 D1 D2 Y VDD VSS} A Y {D0 D1}
} -returnCodes error -result {port D2 of vultar_dcodly_1 is neither A, Y, VDD nor VSS}

test rate-1 {the hold grows with the cell's own rate where it is slower than 8 ns/pF, never below it} -body {
    list [supply::rate vultar_dcodly_1] [supply::rate vultar_binv_1] [supply::hold 0.3 [supply::rate vultar_dcodly_1]]
} -result {25.0 8.0 9.5}

# CLOCKED CELLS
# Windows of vultar_pfd_1: REF rises and sets UP, FB rises and clears both,
# both fall, then the same with FB first.

test clocked-1 {each clock sets its own register, and the second set clears both, in either order} -body {
    set windows [supply::clocked_schedule {REF FB} {0.01} 0.001]
    list [lmap window $windows {list [dict get $window pin] [dict get $window edge]}] \
        [lmap state [supply::clocked_states {REF FB} $windows] {dict values $state}]
} -result {{{REF rise} {FB rise} {REF fall} {FB fall} {FB rise} {REF rise} {FB fall} {REF fall}} {{1 0} {0 0} {0 0} {0 0} {0 1} {0 0} {0 0} {0 0}}}

test clocked-2 {each window follows the last without a gap, with the ramp of its transition} -body {
    set windows [supply::clocked_schedule {REF FB} {0.06 0.3} 0.001]
    set gaps 0
    foreach first [lrange $windows 0 end-1] second [lrange $windows 1 end] {
        if {abs([dict get $first end] - [dict get $second begin]) > 1e-12} {
            incr gaps
        }
    }
    list [llength $windows] $gaps [dict get [lindex $windows 0] ramp] [dict get [lindex $windows 8] ramp]
} -result {16 0 0.1 0.5}

proc clocked_log {levels} {
    set lines {}
    set index 0
    foreach {up dn} $levels {
        incr index
        lappend lines "edge index=$index ivdd=0.001 ivss=0.001 droop=0.01 vss_high=0.01 charge=1e-14 end_out_up=$up end_out_dn=$dn"
    }
    return [join $lines \n]
}

test clocked-3 {an output rise, a fall of both and a window without change are told apart} -body {
    set windows [supply::clocked_schedule {REF FB} {0.01} 0.001]
    set states [supply::clocked_states {REF FB} $windows]
    set records [supply::clocked_records [clocked_log {1.2 0 0 0 0 0 0 0 0 1.2 0 0 0 0 0 0}] vultar_pfd_1 $windows \
        $states {REF UP FB DN} 1.2]
    lmap record $records {dict get $record output}
} -result {rise fall none none rise fall none none}

test clocked-4 {an output left set where both should be clear fails} -body {
    set windows [supply::clocked_schedule {REF FB} {0.01} 0.001]
    set states [supply::clocked_states {REF FB} $windows]
    supply::clocked_records [clocked_log {1.2 0 1.2 1.2 0 0 0 0 0 1.2 0 0 0 0 0 0}] vultar_pfd_1 $windows \
        $states {REF UP FB DN} 1.2
} -returnCodes error -result {UP of vultar_pfd_1 stood at 1.200 V at the end of FB's rise at 0.01 ns, where 0 was due}

test clocked-5 {a run that printed fewer windows fails} -body {
    set windows [supply::clocked_schedule {REF FB} {0.01} 0.001]
    supply::clocked_records [clocked_log {1.2 0}] vultar_pfd_1 $windows \
        [supply::clocked_states {REF FB} $windows] {REF UP FB DN} 1.2
} -returnCodes error -result {the run of vultar_pfd_1 printed 1 edges, not 8}

# DROOP HAND CALCULATION
# Typical corner, extracted netlist, fastest input. The droop through 10 ohm must
# be the peak current drawn straight from VDD times 10 ohm within 15%, and must
# miss it when the bench alone carries twice the load.

proc droop_case {name load} {
    global extracted scratch
    if {![file exists $extracted]} {
        error "$extracted is missing (make views, then signoff extract signoff/vultar.toml vultar_binv_1)"
    }
    return [supply::droop_check vultar_binv_1 $extracted typ_1p20V_25C 0.01 $load 0.085 [file join $scratch $name]]
}

test droop-1 {the droop agrees with the peak current times 10 ohm at equal loads} -body {
    set check [droop_case droop_equal 0.085]
    list [dict get $check agrees] [expr {[dict get $check droop_mv] > 5}]
} -result {1 1}

test droop-2 {the comparison fails when the bench's load is doubled} -body {
    set check [droop_case droop_double 0.17]
    list [dict get $check agrees] [expr {[dict get $check difference] > 0.15}]
} -result {0 1}

cleanupTests
