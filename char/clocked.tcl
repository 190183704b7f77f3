# Clocked cells whose registers are set by their clocks and cleared together
# once all are set, such as vultar_pfd_1.

namespace eval char {
    variable clocked_settle 1.0         ;# ns after each preparatory edge
    variable leakage_settle 1.5         ;# ns of a leakage run before its reading
    variable leakage_drift 0.02         ;# share the reading may move over its last third
    variable window_transitions {0.01 0.1768}   ;# ns, 20% to 80%, of the clocks in the window search
    variable window_bracket {0.8 4.0}   ;# ns, shortest and longest period tried
    variable window_resolution 0.025    ;# ns
    variable window_settle 2.0          ;# ns from the last clock edge to the reading

    # The Liberty's min_period is the least period found and this share more,
    # because a real clock driver moves the window by some 20 ps
    variable window_margin 0.05
}

# Arcs of the registers in the form of char::arcs, {output clock sense sides
# {} register}, with a side state for each level of the other inputs. A
# register's own clock sets it (sense rising_edge). The clock of every other
# register clears it (sense clearing_edge), because the second register set
# clears all.
proc char::clocked_arcs {inputs registers} {
    set arcs {}
    dict for {register description} $registers {
        set clock [dict get $description clock]
        if {$clock ni $inputs} {
            fail "register $register is clocked by $clock, which is no input"
        }
        if {[dict get $description next] ne "1"} {
            fail "register $register loads [dict get $description next]; only a register that is set by its clock is handled"
        }
    }
    foreach sense {rising_edge clearing_edge} {
        dict for {register description} $registers {
            set output [dict get $description output]
            set own [dict get $description clock]
            set clocks [expr {$sense eq "rising_edge" ? [list $own] : [lsearch -all -inline -exact -not \
                [lmap item [dict values $registers] {dict get $item clock}] $own]}]
            foreach clock $clocks {
                set others [lsearch -all -inline -exact -not $inputs $clock]
                set sides {}
                foreach side [states $others] {
                    set values {}
                    foreach pin $others level $side {
                        lappend values $pin $level
                    }
                    lappend sides $values
                }
                lappend arcs [list $output $clock $sense $sides {} $register]
            }
        }
    }
    return $arcs
}

# Levels of the `start` nets in an input state, each 0, vdd or a function of
# the inputs, as .ic lines
proc char::start_lines {start values vdd} {
    set lines ""
    foreach {net level} $start {
        switch -- $level {
            0 {set volts 0}
            vdd {set volts $vdd}
            default {set volts [expr {[evaluate $level $values] ? $vdd : 0}]}
        }
        append lines ".ic v(xdut.[string tolower $net])=[number $volts]\n"
    }
    return $lines
}

# Input waveform from {time level} pairs, each change a ramp of the given
# length in ns
proc char::waveform {vdd changes ramp} {
    set points [list "0 0"]
    set level 0
    foreach {time next} $changes {
        if {$next == $level} {
            continue
        }
        lappend points "[number $time]n [number [expr {$level * $vdd}]]" \
            "[number [expr {$time + $ramp}]]n [number [expr {$next * $vdd}]]"
        set level $next
    }
    return "PWL([join $points])"
}

# The preparatory part of every clocked deck: all inputs rise at t0 and the
# ones that are low in `levels` fall after the settle time. Returns the
# changes of each input and the time the state is reached.
proc char::clear_then {inputs levels first_ramp} {
    variable clocked_settle
    set t0 0.1
    set t1 [expr {$t0 + $first_ramp + $clocked_settle}]
    set changes {}
    foreach pin $inputs {
        dict set changes $pin [list $t0 1 $t1 [dict get $levels $pin]]
    }
    return [list $changes [expr {$t1 + $first_ramp + $clocked_settle}]]
}

# LEAKAGE
# A DC run of a cell with latches can settle between the two states of a
# latch and draw a crowbar current (27 uW in vultar_pfd_1 at the slow corner,
# against some 6 nW). Each input state is therefore a short transient from
# .ic on the `start` nets at their levels in that state, with the inputs
# held, read once nothing has moved. Read after edges instead, a
# transient's supply current at rest rang by some 100 nA.

proc char::clocked_leakage_deck {setup state} {
    variable leakage_settle
    dict with setup {}
    set values {}
    foreach pin $inputs level $state {
        lappend values $pin $level
    }
    set text [deck_head $setup "$cell leakage at [when $inputs $state], $corner"]
    foreach pin $inputs level $state {
        append text "VIN_$pin $pin 0 [number [expr {$level * $vdd}]]\n"
    }
    append text [start_lines $start $values $vdd]
    append text ".control\nset num_threads=1\n"
    append text "tran 10p [number [expr {$leakage_settle + 0.1}]]n\nlet idd = -i(vvdd)\n"
    append text "meas tran idd_end FIND idd AT=[number $leakage_settle]n\n"
    append text "meas tran idd_early FIND idd AT=[number [expr {$leakage_settle * 2.0 / 3.0}]]n\n"
    append text "echo \"leak idd=\$&idd_end idd_early=\$&idd_early\"\n.endc\n.end\n"
    return $text
}

# Leakage power of one state in pW
proc char::clocked_leakage {log setup state} {
    variable leakage_drift
    dict with setup {}
    set record [lindex [spice::records $log leak {idd idd_early}] 0]
    if {$record eq ""} {
        fail "the leakage run of $cell at [when $inputs $state], $corner printed no current"
    }
    set current [dict get $record idd]
    set early [dict get $record idd_early]
    if {abs($current - $early) > $leakage_drift * abs($current)} {
        fail "the leakage of $cell at [when $inputs $state], $corner moved from $early A to $current A, so the state did not hold"
    }
    return [expr {$current * $vdd * 1e12}]
}

# LEVELS
# One deck per input state with every register empty, and one per register
# set alone from all inputs low

proc char::clocked_level_decks {setup registers} {
    dict with setup {}
    set first_ramp [expr {[lindex [transitions] 0] / 0.6}]
    set decks {}
    foreach state [states $inputs] {
        set levels {}
        foreach pin $inputs level $state {
            lappend levels $pin $level
        }
        lassign [clear_then $inputs $levels $first_ramp] changes ready
        lappend decks [list empty [when $inputs $state] $changes [expr {$ready + 1.0}]]
    }
    dict for {register description} $registers {
        set levels {}
        foreach pin $inputs {
            lappend levels $pin 0
        }
        lassign [clear_then $inputs $levels $first_ramp] changes ready
        set clock [dict get $description clock]
        dict lappend changes $clock $ready 1
        lappend decks [list set $register $changes [expr {$ready + $first_ramp + 1.5}]]
    }
    set texts {}
    foreach deck $decks {
        lassign $deck kind name changes read
        set text [deck_head $setup "$cell $kind $name at $corner"]
        foreach pin $inputs {
            append text "VIN_$pin $pin 0 [waveform $vdd [dict get $changes $pin] $first_ramp]\n"
        }
        foreach pin $outputs {
            append text "C_$pin $pin 0 [number $least_load]p\n"
        }
        append text ".option abstol=1.2e-9\n.control\nset num_threads=1\n"
        append text "tran 2p [number [expr {$read + 0.5}]]n\n"
        set fields {}
        foreach pin $outputs {
            set node [string tolower $pin]
            append text "meas tran out_$node FIND v($node) AT=[number $read]n\n"
            lappend fields "out_$node=\$&out_$node"
        }
        append text "echo \"level [join $fields]\"\n.endc\n.end\n"
        lappend texts [list $kind $name $text]
    }
    return $texts
}

# Swing of each output as {low high reduced}
proc char::clocked_levels {logs setup registers} {
    variable reduced_share
    dict with setup {}
    set needed {}
    foreach pin $outputs {
        lappend needed out_[string tolower $pin]
    }
    set lows {}
    set highs {}
    foreach {kind name log} $logs {
        set record [lindex [spice::records $log level $needed] 0]
        if {$record eq ""} {
            fail "the $kind run $name of $cell at $corner printed no levels"
        }
        set set_output [expr {$kind eq "set" ? [dict get $registers $name output] : ""}]
        foreach pin $outputs {
            set level [dict get $record out_[string tolower $pin]]
            set expected [expr {$pin eq $set_output}]
            if {($level > 0.5 * $vdd) != $expected} {
                fail "$cell $pin stands at $level V after the $kind run $name at $corner, but should be $expected"
            }
            if {$expected} {
                dict lappend highs $pin $level
            } else {
                dict lappend lows $pin $level
            }
        }
    }
    set swing {}
    foreach pin $outputs {
        if {![dict exists $highs $pin] || ![dict exists $lows $pin]} {
            fail "$cell $pin was not seen at both levels at $corner"
        }
        set low [tcl::mathfunc::max {*}[dict get $lows $pin]]
        set high [tcl::mathfunc::min {*}[dict get $highs $pin]]
        set reduced [expr {($vdd - $high) > $reduced_share * $vdd || $low > $reduced_share * $vdd}]
        dict set swing $pin [list $low $high $reduced]
    }
    return $swing
}

# TIMING
# Every register starts empty from the DC point, held there by .ic on the
# nets of `start` with all inputs low. For an arc that sets its register,
# the side inputs that are high rise first (setting their own registers).
# For an arc that clears it, the register's own clock rises first and falls
# again where its side level is low, and the output is given the hold of
# the greatest load to settle. After the same wait in every side state
# the clock under test rises with the transition under test (edge 1) and
# falls again (edge 2), which switches no output and needs a short hold
# only.

proc char::clocked_deck {setup clock side transition loads} {
    variable slew_low
    variable slew_high
    variable clocked_settle
    dict with setup {}
    set ramp [expr {$transition / ($slew_high - $slew_low)}]
    set first_ramp [expr {[lindex [transitions] 0] / ($slew_high - $slew_low)}]
    set greatest [tcl::mathfunc::max {*}$loads]
    set step 1
    set hold [on_step [hold_ns $ramp $greatest $hold_per_pf] $step]
    set short_hold [on_step [expr {$ramp + 1.0}] $step]

    # A largest time step of 10 ps moved vultar_pfd_1's delays by under
    # 0.5 ps and its peak supply current by about 1% against 5 ps, and 5 ps
    # was within 0.2 ps of 1 ps (typical corner, 10 ps input). 10 ps takes a
    # seventh of the time of 1 ps.
    set largest_step 10

    set t0 [on_step 0.1 $step]
    set wait [expr {$first_ramp + $clocked_settle}]
    set changes {}
    if {$sense eq "clearing_edge"} {
        set own ""
        dict for {register item} $registers {
            if {[dict get $item output] eq $output} {
                set own [dict get $item clock]
            }
        }
        if {$own eq "" || ![dict exists $side $own]} {
            fail "no register of $cell drives $output from a clock among the side inputs {$side}"
        }
        set set_hold [hold_ns $first_ramp $greatest $hold_per_pf]
        set t1 [on_step [expr {$t0 + max(2.0 * $wait, $set_hold)}] $step]
        foreach {pin level} $side {
            dict set changes $pin [expr {$pin eq $own ? [list $t0 1 [expr {$t0 + $wait}] $level] : [list $t0 $level]}]
        }
        set word FALL
    } else {
        set t1 [on_step [expr {$t0 + $wait}] $step]
        foreach {pin level} $side {
            dict set changes $pin [list $t0 $level]
        }
        set word RISE
    }
    set t2 [expr {$t1 + $hold}]
    set stop [expr {$t2 + $short_hold}]
    set out [string tolower $output]

    set text [deck_head $setup "$cell $clock to $output at $corner, transition $transition ns"]
    append text "VIN $clock 0 [pulse $vdd $t1 $t2 $ramp]\n"
    dict for {pin change} $changes {
        append text "VSIDE_$pin $pin 0 [waveform $vdd $change $first_ramp]\n"
    }
    append text [start_lines $start [concat {*}[lmap pin $inputs {list $pin 0}]] $vdd]
    foreach pin $outputs {
        append text "C_$pin $pin 0 [expr {$pin eq $output ? "[number [lindex $loads 0]]p" : "[number $least_load]p"}]\n"
    }
    append text ".save v($clock) v($output) i(vvdd) i(vvss) i(vin)\n"
    append text ".option abstol=1.2e-9\n"
    append text ".control\nset num_threads=1\n"
    append text "foreach load [join [lmap load $loads {number [expr {$load * 1e-12}]}]]\n"
    append text "alter c_$out = \$load\n"
    append text "tran ${step}p [number [on_step [expr {$stop + 0.05}] $step]]n 0 ${largest_step}p\n"
    append text "let idd = -i(vvdd)\nlet iss = i(vvss)\nlet iin = -i(vin)\n"
    set fields {load=$load}
    foreach {name time span} [list start $t1 $hold first $t2 $hold second $stop $short_hold] {
        append text "meas tran $name FIND v($output) AT=[number $time]n\n"
        append text "meas tran ${name}_early FIND v($output) AT=[number [expr {$time - 0.1 * $span}]]n\n"
        lappend fields "$name=\$&$name" "${name}_early=\$&${name}_early"
    }
    foreach {name share} [list mid1 0.5 low1 $slew_low high1 $slew_high] {
        set level [expr {$low_level + $share * ($high_level - $low_level)}]
        append text "meas tran $name WHEN v($output)=[number $level] $word=1 FROM=[number $t1]n TO=[number $t2]n\n"
        lappend fields "$name=\$&$name"
    }
    foreach edge {1 2} from [list $t1 $t2] to [list $t2 $stop] {
        append text "meas tran charge$edge INTEG idd FROM=[number $from]n TO=[number $to]n\n"
        append text "meas tran ivdd$edge MAX idd FROM=[number $from]n TO=[number $to]n\n"
        append text "meas tran ivss$edge MAX iss FROM=[number $from]n TO=[number $to]n\n"
        append text "meas tran input$edge INTEG iin FROM=[number $from]n TO=[number $to]n\n"
        lappend fields "charge$edge=\$&charge$edge" "ivdd$edge=\$&ivdd$edge" "ivss$edge=\$&ivss$edge" "input$edge=\$&input$edge"
    }
    append text "echo \"point [join $fields]\"\n"
    append text "end\n.endc\n.end\n"
    return [list $text [dict create t1 $t1 t2 $t2 ramp $ramp hold $hold short_hold $short_hold]]
}

# Figures of each load of a clocked batch: the output's edge on edge 1 (a
# rise where the clock sets the register, a fall where it clears it), the
# supply over both edges
proc char::clocked_points {log setup loads window} {
    dict with setup {}
    set needed {load start start_early first first_early second second_early mid1 low1 high1}
    foreach edge {1 2} {
        lappend needed charge$edge ivdd$edge ivss$edge input$edge
    }
    set records [settled_records $log $setup $loads $needed "clocked batch"]
    set rising [expr {$sense ne "clearing_edge"}]
    set t1 [dict get $window t1]
    set ramp [dict get $window ramp]
    set hold [dict get $window hold]
    set points {}
    foreach record $records load $loads {
        if {$rising && [dict get $record start] > 0.5 * $vdd} {
            fail "$cell $output was already high before its clock rose at $corner with $load pF"
        }
        if {!$rising && [dict get $record start] < 0.5 * $vdd} {
            fail "$cell $output was not set before the clock that clears it rose at $corner with $load pF"
        }
        set point [dict create load $load]
        foreach edge {1 2} span [list $hold [dict get $window short_hold]] {
            set charge [expr {[dict get $record charge$edge] * 1e15}]
            dict set point edge$edge [dict create charge $charge supply_energy [expr {$charge * 1e-3 * $vdd}] \
                ivdd [expr {[dict get $record ivdd$edge] * 1e3}] ivss [expr {[dict get $record ivss$edge] * 1e3}] \
                input [expr {[dict get $record input$edge] * 1e15}] window $span collector {}]
        }
        dict set point edge1 rising $rising
        dict set point edge1 delay [expr {([dict get $record mid1] - ($t1 + $ramp / 2.0) * 1e-9) * 1e9}]
        dict set point edge1 slew [expr {abs([dict get $record high1] - [dict get $record low1]) * 1e9}]
        dict set point edge2 rising 0
        lappend points $point
    }
    return $points
}

# Liberty tables of one clocked arc at one corner, the slowest side state at
# each entry. The output rises (or falls, where the clock clears the
# register) on edge 1. Edge 2, the clock's fall, switches no output, so its
# energy goes to the clock pin's own power, one value per input transition.
proc char::clocked_tables {arc sides setup inputs leakage transitions loads} {
    lassign $arc output related sense side_states condition
    set vdd [dict get $setup vdd]
    set swing [output_swing $setup $output]
    set rising [expr {$sense ne "clearing_edge"}]
    set edge [expr {$rising ? "rise" : "fall"}]
    set least_leak [tcl::mathfunc::min {*}[dict values $leakage]]
    set collected [dict create]
    set supply {}
    set charges {rise {} fall {}}
    set side_index 0
    foreach side $side_states {
        set rows [dict get $sides $side_index]
        set tables [dict create]
        foreach row $rows transition $transitions {
            set entries [dict create]
            foreach point $row load $loads {
                set output_edge [dict get $point edge1]
                set fall [dict get $point edge2]
                dict lappend charges rise [expr {[dict get $output_edge input] * 1e-3 / $vdd}]
                dict lappend charges fall [expr {-[dict get $fall input] * 1e-3 / $vdd}]
                set energy [expr {[dict get $output_edge supply_energy] - $least_leak * [dict get $output_edge window] * 1e-9}]
                if {$rising} {
                    set energy [expr {$energy - $load * $vdd * $swing}]
                }
                set clock_energy [expr {[dict get $fall supply_energy] - $least_leak * [dict get $fall window] * 1e-9}]
                foreach {key value} [list cell_$edge [dict get $output_edge delay] ${edge}_transition [dict get $output_edge slew] \
                        ${edge}_power $energy clock_fall_power $clock_energy ipeak_vdd_$edge [dict get $output_edge ivdd] \
                        ipeak_vss_$edge [dict get $output_edge ivss] charge_vdd_$edge [dict get $output_edge charge] ic_$edge 0.0] {
                    dict lappend entries $key $value
                }
                lappend supply [dict create when [when [dict keys $side] [dict values $side]] edge $edge \
                    transition $transition load $load delay [dict get $output_edge delay] slew [dict get $output_edge slew] \
                    ivdd [dict get $output_edge ivdd] ivss [dict get $output_edge ivss] charge [dict get $output_edge charge] ic 0.0]
            }
            dict for {key values} $entries {
                dict lappend tables $key $values
            }
        }
        dict for {key table} $tables {
            dict lappend collected $key $table
        }
        incr side_index
    }
    set tables [dict create]
    dict for {key list} $collected {
        dict set tables $key [greatest $list]
    }

    # The clock's fall loads no output, so the least load stands for the row
    dict set tables clock_fall_power [lmap row [dict get $tables clock_fall_power] {lindex $row 0}]
    return [dict create output $output related $related sense $sense when $condition tables $tables supply $supply \
        input_charge $charges]
}

# INPUTS THAT SWITCH NO OUTPUT
# Such a pin (a code input of vultar_dcodly_1) rises and falls with the
# fastest transition in every state of the other inputs. The input charge
# gives its capacitance and the supply charge its own power, per state.

proc char::still_deck {setup pin} {
    variable slew_low
    variable slew_high
    variable clocked_settle
    dict with setup {}
    set ramp [expr {[lindex [transitions] 0] / ($slew_high - $slew_low)}]
    set t1 0.5
    set t2 [expr {$t1 + $ramp + $clocked_settle}]
    set stop [expr {$t2 + $ramp + $clocked_settle}]
    set others [lsearch -all -inline -exact -not $inputs $pin]

    set text [deck_head $setup "$cell input $pin at $corner"]
    append text "VIN $pin 0 [pulse $vdd $t1 $t2 $ramp]\n"
    foreach other $others {
        append text "VSIDE_$other $other 0 0\n"
    }
    foreach output $outputs {
        append text "C_$output $output 0 [number $least_load]p\n"
    }
    append text ".option abstol=1.2e-9\n.control\nset num_threads=1\n"
    set index 0
    foreach state [states $others] {
        append text [alter_state vside $others $state $vdd]
        append text "tran 1p [number $stop]n 0 1p\nlet idd = -i(vvdd)\nlet iin = -i(vin)\n"
        set fields [list state=$index]
        foreach edge {1 2} from [list $t1 $t2] to [list $t2 $stop] {
            append text "meas tran input$edge INTEG iin FROM=[number $from]n TO=[number $to]n\n"
            append text "meas tran charge$edge INTEG idd FROM=[number $from]n TO=[number $to]n\n"
            lappend fields "input$edge=\$&input$edge" "charge$edge=\$&charge$edge"
        }
        append text "echo \"still [join $fields]\"\n"
        incr index
    }
    append text ".endc\n.end\n"
    return [list $text [list $others [states $others] [expr {$stop - $t1}]]]
}

# Capacitance as char::capacitances gives it, and the pin's own energy in pJ
# per state of the other inputs as {when {rise fall}}
proc char::still_figures {log setup pin window leakage} {
    dict with setup {}
    lassign $window others states span
    set records [spice::records $log still {state input1 charge1 input2 charge2}]
    if {[llength $records] != [llength $states]} {
        fail "[llength $records] results for [llength $states] states of the inputs beside $pin of $cell at $corner"
    }
    set charges {}
    set energies {}
    foreach record $records state $states {
        set rise [expr {[dict get $record input1] * 1e12 / $vdd}]
        set fall [expr {-[dict get $record input2] * 1e12 / $vdd}]
        lappend charges $rise $fall
        set values {}
        foreach other $others level $state {
            lappend values $other $level
        }
        set low [dict get $leakage [when $inputs [lmap input $inputs {expr {$input eq $pin ? 0 : [dict get $values $input]}}]]]
        set energy_rise [expr {[dict get $record charge1] * 1e12 * $vdd - $low * $span / 2.0 * 1e-9}]
        set energy_fall [expr {[dict get $record charge2] * 1e12 * $vdd - $low * $span / 2.0 * 1e-9}]
        lappend energies [when $others $state] [list $energy_rise $energy_fall]
    }
    set rises [lmap {rise fall} $charges {set rise}]
    set falls [lmap {rise fall} $charges {set fall}]
    set rise [expr {[tcl::mathop::+ {*}$rises] / [llength $rises]}]
    set fall [expr {[tcl::mathop::+ {*}$falls] / [llength $falls]}]
    return [list [dict create rise $rise fall $fall capacitance [expr {($rise + $fall) / 2.0}] \
        least [tcl::mathfunc::min {*}$charges] greatest [tcl::mathfunc::max {*}$charges]] $energies]
}

# RESET WINDOW
# Once the clock that completes a pair has risen, the clear holds both
# registers until the outputs have fallen and the delayed reset has let go,
# and a clock edge inside that time is lost. In each run every clock rises
# together from empty registers, all fall half a period later, and the clock
# under test rises again one period after the first edge, with every output
# at max_capacitance. Its register must be set at the end. The least such
# period is found by halving a bracket, all searches in step.

proc char::window_deck {setup clock transition period load} {
    variable slew_low
    variable slew_high
    variable window_settle
    variable window_bracket
    dict with setup {}
    set ramp [expr {$transition / ($slew_high - $slew_low)}]
    if {$period < 2.0 * $ramp} {
        fail "a period of [number $period] ns is shorter than two clock ramps of [number $ramp] ns"
    }
    set output ""
    dict for {register item} $registers {
        if {[dict get $item clock] eq $clock} {
            set output [dict get $item output]
        }
    }
    if {$output eq ""} {
        fail "no register of $cell is clocked by $clock"
    }
    # A lost edge is read once the pair's own reset is over, which takes up
    # to the bracket's longest period
    set t0 0.1
    set stop [expr {$t0 + max($period + $ramp + $window_settle, [lindex $window_bracket 1])}]
    set text [deck_head $setup "$cell $clock again [number $period] ns after a pair at $corner, transition $transition ns"]
    foreach pin $inputs {
        set changes [list $t0 1 [expr {$t0 + $period / 2.0}] 0]
        if {$pin eq $clock} {
            lappend changes [expr {$t0 + $period}] 1
        }
        append text "VIN_$pin $pin 0 [waveform $vdd $changes $ramp]\n"
    }
    append text [start_lines $start [concat {*}[lmap pin $inputs {list $pin 0}]] $vdd]
    foreach pin $outputs {
        append text "C_$pin $pin 0 [number $load]p\n"
    }
    set node [string tolower $output]
    append text ".option abstol=1.2e-9\n.control\nset num_threads=1\n"
    append text "tran 1p [number [expr {$stop + 0.05}]]n 0 5p\n"
    append text "meas tran level FIND v($node) AT=[number $stop]n\n"
    append text "echo \"window level=\$&level\"\n.endc\n.end\n"
    return $text
}

# Whether the run set the register again, from its output's level at the end
proc char::window_taken {log setup what} {
    set vdd [dict get $setup vdd]
    set record [lindex [spice::records $log window level] 0]
    if {$record eq ""} {
        fail "the window run $what printed no level"
    }
    set level [dict get $record level]
    if {$level > 0.8 * $vdd} {
        return 1
    }
    if {$level < 0.2 * $vdd} {
        return 0
    }
    fail "the window run $what ended with its output at $level V, between the rails"
}

# One halving of a search {lo hi}, where lo loses the edge and hi takes it
proc char::window_halve {search middle taken} {
    lassign $search lo hi
    return [expr {$taken ? [list $lo $middle] : [list $middle $hi]}]
}

# Searches of every corner, clock and transition as corner -> clock ->
# transition -> {lo hi}, in ns
proc char::window_search {folder_root setups load} {
    variable window_transitions
    variable window_bracket
    variable window_resolution
    variable slew_low
    variable slew_high
    set searches {}
    dict for {corner setup} $setups {
        dict for {register item} [dict get $setup registers] {
            foreach transition $window_transitions {
                set ramp [expr {$transition / ($slew_high - $slew_low)}]
                set lo [expr {max([lindex $window_bracket 0], 2.0 * $ramp)}]
                dict set searches $corner [dict get $item clock] $transition [list $lo [lindex $window_bracket 1]]
            }
        }
    }

    # Both ends first, then halvings until every bracket is narrow enough
    set round 0
    while 1 {
        set batches {}
        set runs {}
        dict for {corner clocks} $searches {
            dict for {clock transitions} $clocks {
                dict for {transition search} $transitions {
                    lassign $search lo hi
                    if {$round == 0} {
                        set periods [list $lo $hi]
                    } elseif {$hi - $lo > $window_resolution} {
                        set periods [list [expr {($lo + $hi) / 2.0}]]
                    } else {
                        continue
                    }
                    foreach period $periods {
                        set name window_[corners::short $corner]_${clock}_${round}_[llength $runs]
                        lappend batches [list $name [window_deck [dict get $setups $corner] $clock $transition $period $load]]
                        lappend runs [list $name $corner $clock $transition $period]
                    }
                }
            }
        }
        if {![llength $runs]} {
            break
        }
        set logs [run_batches $folder_root $batches]
        foreach run $runs {
            lassign $run name corner clock transition period
            set folder [file join $folder_root $name]
            set what "of $clock at [number $period] ns, $corner, transition $transition ns"
            if {[catch {window_taken [dict get $logs $folder] [dict get $setups $corner] $what} taken]} {
                fail "[regsub {^char: } $taken {}] (see $folder/run.log)"
            }
            set search [dict get $searches $corner $clock $transition]
            if {$round == 0} {
                if {$period == [lindex $search 0] && $taken} {
                    fail "the clock edge $what was taken, so the bracket holds no window"
                }
                if {$period == [lindex $search 1] && !$taken} {
                    fail "the clock edge $what was lost, so the window is longer than the bracket"
                }
                continue
            }
            dict set searches $corner $clock $transition [window_halve $search $period $taken]
        }
        incr round
    }
    return $searches
}

# min_period of each clock in ns: the greatest least period over the
# transitions, with the margin, rounded up to 10 ps
proc char::min_periods {searches} {
    variable window_margin
    set periods {}
    dict for {clock transitions} $searches {
        set greatest 0.0
        dict for {transition search} $transitions {
            set greatest [expr {max($greatest, [lindex $search 1])}]
        }
        dict set periods $clock [expr {ceil($greatest * (1.0 + $window_margin) * 100.0 - 1e-6) / 100.0}]
    }
    return $periods
}
