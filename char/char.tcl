set char_folder [file dirname [file normalize [info script]]]
source [file join $char_folder spice.tcl]
source [file join $char_folder corners.tcl]
source [file join $char_folder clocked.tcl]

namespace eval char {
    variable least_transition 0.01      ;# ns, 20% to 80%
    variable greatest_transition 1.2
    variable transition_count 6
    variable least_load 0.001           ;# pF
    variable load_count 7
    variable cmos_max_capacitance 0.3
    variable search_ceiling 2.0         ;# pF, largest load the max_capacitance search tries, the sizing study's greatest
    variable search_steps 7             ;# halvings of the bracket, in log load
    variable npn_rating_ma 3.5          ;# per emitter, process specification section 3.1
    variable reduced_share 0.1          ;# of VDD, short of a rail
    variable settle_share 0.005         ;# of VDD, drift over the last tenth of a hold
    variable bend_share 0.1             ;# error of linear interpolation that asks an extra point
    variable slew_low 0.2
    variable slew_high 0.8
}

proc char::fail {message} {
    error "char: $message"
}

# GRID

proc char::geometric {from to count} {
    if {![string is double -strict $from] || ![string is double -strict $to] || ![string is integer -strict $count]
            || $count < 2 || $from <= 0 || $to <= $from} {
        fail "no geometric grid from $from to $to in $count points"
    }
    set ratio [expr {pow(double($to) / $from, 1.0 / ($count - 1))}]
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        lappend points [round [expr {$from * pow($ratio, $index)}]]
    }
    lset points end $to
    return $points
}

# Four significant figures
proc char::round {value} {
    if {$value == 0} {
        return 0.0
    }
    return [expr {double([format %.4g $value])}]
}

proc char::transitions {} {
    variable least_transition
    variable greatest_transition
    variable transition_count
    return [geometric $least_transition $greatest_transition $transition_count]
}

proc char::loads {max_capacitance} {
    variable least_load
    variable load_count
    return [geometric $least_load $max_capacitance $load_count]
}

# The middle point of a table row whose linear interpolation from its
# neighbours misses most, as {index share}
proc char::worst_bend {indices values} {
    set worst {-1 0.0}
    for {set index 1} {$index < [llength $indices] - 1} {incr index} {
        lassign [lrange $indices [expr {$index - 1}] [expr {$index + 1}]] x0 x1 x2
        lassign [lrange $values [expr {$index - 1}] [expr {$index + 1}]] y0 y1 y2
        set line [expr {$y0 + ($y2 - $y0) * ($x1 - $x0) / ($x2 - $x0)}]
        if {$y1 == 0} {
            continue
        }
        set share [expr {abs($line - $y1) / abs($y1)}]
        if {$share > [lindex $worst 1]} {
            set worst [list $index $share]
        }
    }
    return $worst
}

# NETLIST

proc char::read_text {path} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Lines of a SPICE file with continuations joined and comments dropped
proc char::spice_lines {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        set line [string trim [regsub {\s[;$].*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Ports of a cell and the npn13G2 instances in it, as {ports {{instance nx} ...}}
proc char::netlist {path cell} {
    set inside 0
    set ports {}
    set bipolars {}
    foreach line [spice_lines $path] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
            set inside 1
            set ports [lsearch -all -inline -not -glob [lrange [regexp -all -inline {\S+} $line] 2 end] *=*]
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            return [list $ports $bipolars]
        }
        set model [lsearch -inline -regexp $words {^npn13g2$}]
        if {[string match x* [lindex $words 0]] && $model ne ""} {
            set nx 1
            foreach word $words {
                if {[string match nx=* $word] && ![regexp {^nx=([1-9][0-9]*)$} $word all nx]} {
                    fail "$path: [lindex $words 0] has the unreadable $word"
                }
            }
            lappend bipolars [list [lindex $words 0] $nx]
        }
    }
    if {$inside} {
        fail "$path: .subckt $cell has no .ends"
    }
    fail "$path has no .subckt $cell"
}

# FUNCTION

# Liberty function to a Tcl expression over the array `state`
proc char::function_expr {function} {
    set text [string map {* & + |} $function]
    if {[regexp {[^A-Za-z0-9_!&|^() \t]} $text bad]} {
        fail "function '$function' has the unsupported character '$bad'"
    }
    set text [regsub -all {&+} $text {\&\&}]
    set text [regsub -all {\|+} $text {||}]
    return [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $text {$state(&)}]
}

proc char::evaluate {function values} {
    array set state $values
    set text [function_expr $function]
    if {[catch {expr $text} result]} {
        fail "function '$function' cannot be evaluated at {$values}: $result"
    }
    return [expr {$result ? 1 : 0}]
}

# Every input state of a list of pins, as lists of 0 and 1
proc char::states {pins} {
    set states {{}}
    foreach pin $pins {
        set next {}
        foreach state $states {
            lappend next [concat $state 0] [concat $state 1]
        }
        set states $next
    }
    return $states
}

proc char::when {pins state} {
    set terms {}
    foreach pin $pins level $state {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Arcs of one output: {output related sense sides when} for each side state that
# lets the related pin switch the output. Side states of one sense share an
# arc, which takes the slowest of them. Where the senses differ, each side
# state is its own arc with its own when.
proc char::arcs {inputs output function} {
    set arcs {}
    foreach related $inputs {
        set others [lsearch -all -inline -exact -not $inputs $related]
        set found {}
        foreach side [states $others] {
            set values {}
            foreach pin $others level $side {
                lappend values $pin $level
            }
            set low [evaluate $function [concat $values [list $related 0]]]
            set high [evaluate $function [concat $values [list $related 1]]]
            if {$low == $high} {
                continue
            }
            lappend found [list [expr {$high ? "positive_unate" : "negative_unate"}] $values [when $others $side]]
        }
        if {[llength $found] == 0} {
            continue
        }
        set senses [lsort -unique [lmap item $found {lindex $item 0}]]
        if {[llength $senses] == 1} {
            lappend arcs [list $output $related [lindex $senses 0] [lmap item $found {lindex $item 1}] ""]
        } else {
            foreach item $found {
                lassign $item sense values condition
                lappend arcs [list $output $related $sense [list $values] $condition]
            }
        }
    }
    return $arcs
}

# Whether an arc of this sense is a clock's, which char/clocked.tcl runs
proc char::clocked {sense} {
    if {$sense in {rising_edge clearing_edge}} {
        return 1
    }
    if {$sense in {positive_unate negative_unate}} {
        return 0
    }
    fail "no arc has the sense $sense"
}

# Arcs cut down to the side state that agrees with `levels` (pin and level
# pairs) on every pin it names
proc char::slowest_sides {arcs levels} {
    set result {}
    foreach arc $arcs {
        set kept {}
        foreach side [lindex $arc 3] {
            set agrees 1
            dict for {pin level} $levels {
                if {[dict exists $side $pin] && [dict get $side $pin] != $level} {
                    set agrees 0
                }
            }
            if {$agrees} {
                lappend kept $side
            }
        }
        if {[llength $kept] != 1} {
            fail "[llength $kept] side states of [lindex $arc 1] to [lindex $arc 0] agree with the slowest state {$levels}, not one"
        }
        lappend result [lreplace $arc 3 3 $kept]
    }
    return $result
}

# DECKS

proc char::number {value} {
    return [format %.6g $value]
}

# Title, models, the cell as XDUT and its supplies: the head of every deck
proc char::deck_head {setup title} {
    dict with setup {}
    set text "* $title\n"
    append text [corners::models $corner $kit]
    append text ".include $netlist\n"
    append text "XDUT [join $ports] $cell\n"
    append text "VVDD VDD 0 [number $vdd]\nVVSS VSS 0 0\n"
    return $text
}

# A pulse from 0 to VDD that rises at t1 and falls at t2, each ramp in ns
proc char::pulse {vdd t1 t2 ramp} {
    return "PWL(0 0 [number $t1]n 0 [number [expr {$t1 + $ramp}]]n [number $vdd]\
        [number $t2]n [number $vdd] [number [expr {$t2 + $ramp}]]n 0)"
}

# A time in ns on the grid of a step in ps, rounded up
proc char::on_step {time step} {
    return [expr {ceil($time * 1000.0 / $step - 1e-6) * $step / 1000.0}]
}

# Time of one hold: the input ramp, then time for the output to settle, which
# grows with the load at the cell's own rate in ns per pF
proc char::hold_ns {ramp_ns greatest_load per_pf} {
    return [expr {$ramp_ns + 1.5 + $per_pf * $greatest_load}]
}

# Deck of one batch: one arc and side state, one input transition, and the
# given loads in turn. The related input rises at t0 with the fastest
# transition of the grid, then falls at t1 (edge 1) and rises at t2 (edge 2)
# with the transition under test. The first rise only sets the state that
# edge 1 starts from, because vultar_binv_1 keeps Q2's base floating while A
# is high and its next rise depends on how A rose.
proc char::timing_deck {setup related side transition loads} {
    variable slew_low
    variable slew_high
    dict with setup {}
    set ramp [expr {$transition / ($slew_high - $slew_low)}]
    set first_ramp [expr {[lindex [transitions] 0] / ($slew_high - $slew_low)}]
    set greatest [tcl::mathfunc::max {*}$loads]
    set step [expr {$transition <= 0.03 ? 1 : ($transition <= 0.2 ? 2 : 5)}]

    # Edges start and the run stops on the time step's grid, which ngspice
    # reaches more surely
    set hold [on_step [hold_ns $ramp $greatest $hold_per_pf] $step]
    set t0 [on_step 0.1 $step]
    set t1 [expr {$t0 + [on_step [hold_ns $first_ramp $greatest $hold_per_pf] $step]}]
    set t2 [expr {$t1 + $hold}]
    set stop [expr {$t2 + $hold}]
    set out [string tolower $output]

    set text [deck_head $setup "$cell $related to $output at $corner, transition $transition ns"]
    set corners_of_input [list 0 0 $t0 0 [expr {$t0 + $first_ramp}] $vdd $t1 $vdd [expr {$t1 + $ramp}] 0 \
        $t2 0 [expr {$t2 + $ramp}] $vdd]
    set pairs {}
    foreach {time level} $corners_of_input {
        lappend pairs "[number $time]n [number $level]"
    }
    append text "VIN $related 0 PWL([join $pairs])\n"
    foreach {pin level} $side {
        append text "VSIDE_$pin $pin 0 [number [expr {$level * $vdd}]]\n"
    }
    foreach pin $outputs {
        append text "C_$pin $pin 0 [expr {$pin eq $output ? "[number [lindex $loads 0]]p" : "[number $least_load]p"}]\n"
    }
    set probes {}
    foreach bipolar $bipolars {
        lappend probes "@q.xdut.[lindex $bipolar 0].qnpn13g2\[ic\]"
    }
    append text ".save v($related) v($output) i(vvdd) i(vvss) i(vin) [join $probes]\n"

    # The default abstol of 1 pA stopped runs of kit cells and of
    # vultar_binv_1 with "timestep too small" at PWL corners and at the stop
    # time. Currents here are uA to mA, so 1.2 nA costs no accuracy.
    append text ".option abstol=1.2e-9\n"
    append text ".control\nset num_threads=1\n"
    append text "foreach load [join [lmap load $loads {number [expr {$load * 1e-12}]}]]\n"
    append text "alter c_$out = \$load\n"
    append text "tran ${step}p [number [on_step [expr {$stop + 0.05}] $step]]n 0 ${step}p\n"
    append text "let idd = -i(vvdd)\nlet iss = i(vvss)\nlet iin = -i(vin)\n"
    if {$slope} {
        append text "let slope = deriv(v($output))\n"
    }
    set fields {load=$load}
    foreach {name time} [list start $t1 first $t2 second $stop] {
        append text "meas tran $name FIND v($output) AT=[number $time]n\n"
        append text "meas tran ${name}_early FIND v($output) AT=[number [expr {$time - 0.1 * $hold}]]n\n"
        lappend fields "$name=\$&$name" "${name}_early=\$&${name}_early"
    }
    foreach edge {1 2} from [list $t1 $t2] to [list $t2 $stop] {
        set rising [expr {($edge == 2) == ($sense eq "positive_unate")}]
        set word [expr {$rising ? "RISE" : "FALL"}]
        foreach {name share} [list mid 0.5 low $slew_low high $slew_high] {
            set level [expr {$low_level + $share * ($high_level - $low_level)}]
            append text "meas tran ${name}$edge WHEN v($output)=[number $level] $word=LAST FROM=[number $from]n TO=[number $to]n\n"
            lappend fields "${name}$edge=\$&${name}$edge"
        }
        append text "meas tran charge$edge INTEG idd FROM=[number $from]n TO=[number $to]n\n"
        append text "meas tran ivdd$edge MAX idd FROM=[number $from]n TO=[number $to]n\n"
        append text "meas tran ivss$edge MAX iss FROM=[number $from]n TO=[number $to]n\n"
        append text "meas tran input$edge INTEG iin FROM=[number $from]n TO=[number $to]n\n"
        append text "meas tran sink$edge INTEG iss FROM=[number $from]n TO=[number $to]n\n"
        lappend fields "charge$edge=\$&charge$edge" "ivdd$edge=\$&ivdd$edge" "ivss$edge=\$&ivss$edge" "input$edge=\$&input$edge" \
            "sink$edge=\$&sink$edge"
        if {$slope} {
            append text "meas tran slope$edge [expr {$rising ? "MAX" : "MIN"}] slope FROM=[number $from]n TO=[number $to]n\n"
            lappend fields "slope$edge=\$&slope$edge"
        }
    }
    foreach bipolar $bipolars probe $probes {
        set name ic_[lindex $bipolar 0]
        append text "let $name = $probe\n"
        foreach edge {1 2} from [list $t1 $t2] to [list $t2 $stop] {
            append text "meas tran ${name}_$edge MAX $name FROM=[number $from]n TO=[number $to]n\n"
            lappend fields "${name}_$edge=\$&${name}_$edge"
        }
    }
    append text "echo \"point [join $fields]\"\n"
    append text "end\n.endc\n.end\n"
    return [list $text [dict create t1 $t1 t2 $t2 ramp $ramp hold $hold]]
}

# Lines that set the sources named PREFIX_PIN to one state of the pins
proc char::alter_state {prefix pins state vdd} {
    set text ""
    foreach pin $pins level $state {
        append text "alter ${prefix}_[string tolower $pin] = [number [expr {$level * $vdd}]]\n"
    }
    return $text
}

proc char::leakage_deck {setup} {
    dict with setup {}
    set text [deck_head $setup "$cell leakage at $corner"]
    foreach pin $inputs {
        append text "VIN_$pin $pin 0 0\n"
    }
    append text ".control\nset num_threads=1\n"
    set index 0
    foreach state [states $inputs] {
        append text [alter_state vin $inputs $state $vdd]
        set fields [list state=$index {idd=$&idd}]
        foreach pin $outputs {
            lappend fields "out_[string tolower $pin]=\$&v([string tolower $pin])"
        }
        append text "op\nlet idd = -i(vvdd)\necho \"leak [join $fields]\"\n"
        incr index
    }
    append text ".endc\n.end\n"
    return $text
}

# SETUP

# Everything the decks of one cell at one corner need
proc char::setup {cell netlist inputs outputs corner {hold_per_pf 5.0}} {
    variable least_load
    lassign [netlist $netlist $cell] ports bipolars
    foreach pin [concat $inputs $outputs VDD VSS] {
        if {$pin ni $ports} {
            fail "$cell in $netlist has no port $pin (ports: $ports)"
        }
    }
    foreach port $ports {
        if {$port ni [concat $inputs $outputs VDD VSS]} {
            fail "$cell port $port is neither an input, an output nor a supply"
        }
    }
    return [dict create cell $cell netlist [file normalize $netlist] ports $ports bipolars $bipolars \
        inputs $inputs outputs $outputs corner $corner kit [spice::kit] vdd [corners::get $corner vdd] \
        least_load $least_load output "" sense "" low_level 0.0 high_level [corners::get $corner vdd] \
        hold_per_pf $hold_per_pf slope 0 start {} registers {}]
}

# Thresholds follow the output's own swing where it is reduced, else the rails
proc char::arc_setup {setup output sense} {
    set low 0.0
    set high [dict get $setup vdd]
    if {[dict exists $setup swing $output]} {
        lassign [dict get $setup swing $output] measured_low measured_high reduced
        if {$reduced} {
            set low $measured_low
            set high $measured_high
        }
    }
    return [dict replace $setup output $output sense $sense low_level $low high_level $high]
}

# RESULTS OF ONE BATCH

# Figures of each load of a batch, in ns, pF, pJ, mA and fC
proc char::batch_points {log setup loads window} {
    dict with setup {}
    set needed {load start start_early first first_early second second_early}
    foreach edge {1 2} {
        lappend needed mid$edge low$edge high$edge charge$edge ivdd$edge ivss$edge input$edge sink$edge
        if {$slope} {
            lappend needed slope$edge
        }
    }
    foreach bipolar $bipolars {
        lappend needed ic_[lindex $bipolar 0]_1 ic_[lindex $bipolar 0]_2
    }
    set records [settled_records $log $setup $loads $needed batch]
    set t1 [dict get $window t1]
    set t2 [dict get $window t2]
    set ramp [dict get $window ramp]
    set hold [dict get $window hold]
    set points {}
    foreach record $records load $loads {
        set point [dict create load $load]
        foreach edge {1 2} begin [list $t1 $t2] {
            set rising [expr {($edge == 2) == ($sense eq "positive_unate")}]
            set middle [expr {($begin + $ramp / 2.0) * 1e-9}]
            set delay [expr {([dict get $record mid$edge] - $middle) * 1e9}]
            set slew [expr {abs([dict get $record high$edge] - [dict get $record low$edge]) * 1e9}]
            set charge [expr {[dict get $record charge$edge] * 1e15}]
            set currents {}
            foreach bipolar $bipolars {
                set instance [lindex $bipolar 0]
                lappend currents $instance [expr {[dict get $record ic_${instance}_$edge] * 1e3}]
            }
            dict set point edge$edge [dict create rising $rising delay $delay slew $slew \
                charge $charge supply_energy [expr {$charge * 1e-3 * $vdd}] \
                ivdd [expr {[dict get $record ivdd$edge] * 1e3}] ivss [expr {[dict get $record ivss$edge] * 1e3}] \
                input [expr {[dict get $record input$edge] * 1e15}] window $hold collector $currents \
                crowbar [expr {[dict get $record sink$edge] * 1e15}]]
            if {$slope} {
                dict set point edge$edge slope [expr {abs([dict get $record slope$edge]) * 1e-9}]
            }
        }
        set low [expr {min([dict get $record start], [dict get $record first], [dict get $record second])}]
        set high [expr {max([dict get $record start], [dict get $record first], [dict get $record second])}]
        dict set point levels [list $low $high]
        lappend points $point
    }
    return $points
}

# Point lines of a batch, one per load in order, each with the output
# settled at the end of every hold
proc char::settled_records {log setup loads needed what} {
    variable settle_share
    dict with setup {}
    set records [spice::records $log point $needed]
    if {[llength $records] != [llength $loads]} {
        fail "[llength $records] results for [llength $loads] loads in a $what of $cell at $corner"
    }
    foreach record $records load $loads {
        if {abs([dict get $record load] * 1e12 - $load) > 1e-6 * $load} {
            fail "a $what of $cell at $corner gave load [dict get $record load] where $load pF was asked"
        }
        foreach {level early} {start start_early first first_early second second_early} {
            if {abs([dict get $record $level] - [dict get $record $early]) > $settle_share * $vdd} {
                fail "$cell $output did not settle at $corner with $load pF ([dict get $record $early] V then [dict get $record $level] V)"
            }
        }
    }
    return $records
}

# Largest collector current of a point as a share of each device's rating
proc char::rating_share {point bipolars} {
    variable npn_rating_ma
    set worst 0.0
    foreach bipolar $bipolars {
        lassign $bipolar instance nx
        foreach edge {edge1 edge2} {
            set share [expr {[dict get $point $edge collector $instance] / ($npn_rating_ma * $nx)}]
            set worst [expr {max($worst, $share)}]
        }
    }
    return $worst
}

# Leakage power of each input state in pW, and the settled levels of each
# output as {low high}, checked against the function
proc char::leakage_states {log setup functions} {
    variable reduced_share
    dict with setup {}
    set needed {state idd}
    foreach pin $outputs {
        lappend needed out_[string tolower $pin]
    }
    set records [spice::records $log leak $needed]
    set states [states $inputs]
    if {[llength $records] != [llength $states]} {
        fail "[llength $records] leakage results for [llength $states] input states of $cell at $corner"
    }
    set leakage {}
    set levels {}
    foreach pin $outputs {
        dict set levels $pin [list 0.0 $vdd]
    }
    set seen {}
    foreach record $records state $states {
        lappend leakage [when $inputs $state] [expr {[dict get $record idd] * $vdd * 1e12}]
        set values {}
        foreach pin $inputs level $state {
            lappend values $pin $level
        }
        foreach pin $outputs {
            set level [dict get $record out_[string tolower $pin]]
            set expected [evaluate [dict get $functions $pin] $values]
            if {($level > 0.5 * $vdd) != $expected} {
                fail "$cell $pin settles at $level V with {$values} at $corner, but its function gives $expected"
            }
            lassign [dict get $levels $pin] low high
            if {$expected} {
                set high [expr {[dict exists $seen $pin 1] ? min($high, $level) : $level}]
                dict set seen $pin 1 1
            } else {
                set low [expr {[dict exists $seen $pin 0] ? max($low, $level) : $level}]
                dict set seen $pin 0 1
            }
            dict set levels $pin [list $low $high]
        }
    }
    set swing {}
    dict for {pin pair} $levels {
        lassign $pair low high
        set reduced [expr {($vdd - $high) > $reduced_share * $vdd || $low > $reduced_share * $vdd}]
        dict set swing $pin [list $low $high $reduced]
    }
    return [list $leakage $swing]
}

# RUNNING

proc char::run_batches {folder_root batches} {
    set names [lmap batch $batches {lindex $batch 0}]
    foreach name [lsort -unique $names] {
        if {[llength [lsearch -all -exact $names $name]] > 1} {
            fail "two batches are named $name, so one would overwrite the other's run folder"
        }
    }
    set folders {}
    foreach batch $batches {
        lassign $batch name text
        lappend folders [spice::prepare [file join $folder_root $name] $text]
    }
    return [spice::run_all $folders]
}

# One timing batch for every corner, arc and side state at each transition,
# with the given loads, as corner -> arc index -> side index -> rows, a row
# per transition and a point per load
# The loads of a batch in the order of the grid, heavy first: every load
# of a batch settles for as long as its greatest needs, so the light loads,
# a quarter of the greatest and under, run as a batch of their own
proc char::load_groups {loads} {
    set greatest [tcl::mathfunc::max {*}$loads]
    set heavy {}
    set light {}
    foreach load $loads {
        if {$load <= $greatest / 4.0 && [llength $loads] >= 4} {
            lappend light $load
        } else {
            lappend heavy $load
        }
    }
    return [expr {[llength $light] ? [list $heavy $light] : [list $heavy]}]
}

proc char::sweep {folder_root setups arcs transitions loads tag} {
    set side_count [tcl::mathop::+ 0 {*}[lmap arc $arcs {llength [lindex $arc 3]}]]
    if {[dict size $setups] == 0 || $side_count == 0 || [llength $transitions] == 0 || [llength $loads] == 0} {
        fail "the sweep $tag has nothing to run: [dict size $setups] corners, [llength $arcs] arcs with $side_count\
            side states, [llength $transitions] transitions and [llength $loads] loads"
    }
    set batches {}
    set group_loads [dict create]
    set windows {}
    set names {}
    foreach {corner setup} $setups {
        set arc_index 0
        foreach arc $arcs {
            lassign $arc output related sense sides
            set arc_setup [arc_setup $setup $output $sense]
            set side_index 0
            foreach side $sides {
                set transition_index 0
                foreach transition $transitions {
                    set base ${tag}_[corners::short $corner]_${arc_index}_${side_index}_$transition_index
                    set deck [expr {[clocked $sense] ? "clocked_deck" : "timing_deck"}]
                    set group_names {}
                    set groups [load_groups $loads]
                    foreach group $groups suffix [lrange {"" _light} 0 [llength $groups]-1] {
                        set name $base$suffix
                        lassign [$deck $arc_setup $related $side $transition $group] text window
                        lappend batches [list $name $text]
                        dict set windows $name $window
                        dict set group_loads $name $group
                        lappend group_names $name
                    }
                    dict set names $corner $arc_index $side_index $transition_index $group_names
                    incr transition_index
                }
                incr side_index
            }
            incr arc_index
        }
    }
    set logs [run_batches $folder_root $batches]
    set results [dict create]
    foreach {corner setup} $setups {
        set arc_index 0
        foreach arc $arcs {
            lassign $arc output related sense sides
            set arc_setup [arc_setup $setup $output $sense]
            for {set side_index 0} {$side_index < [llength $sides]} {incr side_index} {
                set rows {}
                for {set transition_index 0} {$transition_index < [llength $transitions]} {incr transition_index} {
                    set by_load [dict create]
                    foreach name [dict get $names $corner $arc_index $side_index $transition_index] {
                        set folder [file join $folder_root $name]
                        set reader [expr {[clocked $sense] ? "clocked_points" : "batch_points"}]
                        if {[catch {$reader [dict get $logs $folder] $arc_setup [dict get $group_loads $name] \
                                [dict get $windows $name]} group_points]} {
                            fail "[regsub {^char: } $group_points {}] (see $folder/run.log)"
                        }
                        foreach load [dict get $group_loads $name] point $group_points {
                            dict set by_load $load $point
                        }
                    }
                    lappend rows [lmap load $loads {dict get $by_load $load}]
                }
                dict set results $corner $arc_index $side_index $rows
            }
            incr arc_index
        }
    }
    return $results
}

# MAX_CAPACITANCE
# The largest load at which every npn13G2 stays within its rating at every
# corner. The bracket grows by doubling with the fastest input, then every
# input transition of the grid takes part, because a slower input drives Q2
# of vultar_binv_1 harder at the fast corner. The lower end is halved until
# it holds, and the bracket shrinks by a fixed number of halvings in log load.

proc char::max_capacitance {folder_root setups arcs} {
    variable cmos_max_capacitance
    variable least_load
    variable search_ceiling
    variable search_steps
    set first [lindex [dict values $setups] 0]
    set bipolars [dict get $first bipolars]
    if {[llength $bipolars] == 0} {
        return [list $cmos_max_capacitance {}]
    }
    set fastest [lrange [transitions] 0 0]
    set grid [transitions]
    set trials {}
    set over "[dict get $first cell] passes the npn13G2 rating already at the least load $least_load pF"

    set pass $least_load
    set fail_load ""
    set load $least_load
    while {1} {
        set share [worst_share $folder_root $setups $arcs $fastest $load]
        lappend trials $load $share
        if {$share > 1.0} {
            if {$load == $least_load} {
                fail $over
            }
            set fail_load $load
            break
        }
        set pass $load
        if {$load >= $search_ceiling} {
            set fail_load ""
            break
        }
        set load [expr {min(2.0 * $load, $search_ceiling)}]
    }

    while {1} {
        set share [worst_share $folder_root $setups $arcs $grid $pass]
        lappend trials $pass $share
        if {$share <= 1.0} {
            break
        }
        if {$pass <= $least_load} {
            fail $over
        }
        set fail_load $pass
        set pass [expr {max($pass / 2.0, $least_load)}]
    }
    if {$fail_load eq ""} {
        return [list $search_ceiling $trials]
    }

    for {set step 0} {$step < $search_steps} {incr step} {
        set load [expr {sqrt($pass * $fail_load)}]
        set share [worst_share $folder_root $setups $arcs $grid $load]
        lappend trials $load $share
        if {$share > 1.0} {
            set fail_load $load
        } else {
            set pass $load
        }
    }
    return [list [expr {floor($pass * 1e4) / 1e4}] $trials]
}

# Largest share of the rating over every corner, arc and side state at one load
proc char::worst_share {folder_root setups arcs transitions load} {
    set worst 0.0
    set tag search_[string map {. p} [format %.6g $load]]
    set results [sweep $folder_root $setups $arcs $transitions [list $load] $tag]
    foreach {corner setup} $setups {
        dict for {arc_index sides} [dict get $results $corner] {
            dict for {side_index rows} $sides {
                foreach row $rows {
                    set worst [expr {max($worst, [rating_share [lindex $row 0] [dict get $setup bipolars]])}]
                }
            }
        }
    }
    return $worst
}

# CHARACTERISATION
# A cell is a dict of name, netlist, inputs, outputs and functions (output
# and Liberty function). Liberty corners get tables; every corner of the
# table takes part in the max_capacitance search.

proc char::characterise {folder_root cell liberty_corners} {
    variable bend_share
    dict with cell {}
    file mkdir $folder_root
    set all_corners [corners::names]
    foreach corner $liberty_corners {
        if {$corner ni $all_corners} {
            fail "no corner $corner in the corner table"
        }
    }
    set setups {}
    set hold_per_pf [expr {[dict exists $cell hold_per_pf] ? [dict get $cell hold_per_pf] : 5.0}]
    foreach corner $all_corners {
        dict set setups $corner [setup $name $netlist $inputs $outputs $corner $hold_per_pf]
    }
    set registers [expr {[dict exists $cell registers] ? [dict get $cell registers] : {}}]
    set arcs {}
    foreach output $outputs {
        if {![dict exists $functions $output]} {
            fail "$name has no function for $output"
        }
        if {[dict size $registers] == 0} {
            lappend arcs {*}[arcs $inputs $output [dict get $functions $output]]
        }
    }
    if {[dict size $registers]} {
        set arcs [clocked_arcs $inputs $registers]
    }
    if {[llength $arcs] == 0} {
        fail "$name has no input that switches an output"
    }

    # A cell may name the one side state that is its slowest
    if {[dict exists $cell slowest]} {
        set arcs [slowest_sides $arcs [dict get $cell slowest]]
    }

    # LEAKAGE AND SETTLED LEVELS
    set start [expr {[dict exists $cell start] ? [dict get $cell start] : {}}]
    foreach corner $all_corners {
        dict set setups $corner start $start
        dict set setups $corner registers $registers
    }
    set batches {}
    foreach corner $all_corners {
        set short [corners::short $corner]
        if {[dict size $registers] == 0} {
            lappend batches [list leakage_$short [leakage_deck [dict get $setups $corner]]]
            continue
        }
        set index 0
        foreach state [states $inputs] {
            lappend batches [list leakage_${short}_$index [clocked_leakage_deck [dict get $setups $corner] $state]]
            incr index
        }
        set index 0
        foreach deck [clocked_level_decks [dict get $setups $corner] $registers] {
            lappend batches [list levels_${short}_$index [lindex $deck 2]]
            incr index
        }
    }
    set logs [run_batches $folder_root $batches]
    set leakage {}
    foreach corner $all_corners {
        set short [corners::short $corner]
        set setup [dict get $setups $corner]
        if {[dict size $registers] == 0} {
            set log [dict get $logs [file join $folder_root leakage_$short]]
            lassign [leakage_states $log $setup $functions] states swing
        } else {
            set states {}
            set index 0
            foreach state [states $inputs] {
                set log [dict get $logs [file join $folder_root leakage_${short}_$index]]
                lappend states [when $inputs $state] [clocked_leakage $log $setup $state]
                incr index
            }
            set named {}
            set index 0
            foreach deck [clocked_level_decks $setup $registers] {
                lappend named [lindex $deck 0] [lindex $deck 1] [dict get $logs [file join $folder_root levels_${short}_$index]]
                incr index
            }
            set swing [clocked_levels $named $setup $registers]
        }
        dict set leakage $corner $states
        dict set setups $corner swing $swing
    }

    # INPUTS THAT SWITCH NO OUTPUT
    set switching [lsort -unique [lmap arc $arcs {lindex $arc 1}]]
    set still {}
    foreach pin $inputs {
        if {$pin ni $switching} {
            lappend still $pin
        }
    }
    set batches {}
    set windows {}
    foreach corner $liberty_corners {
        foreach pin $still {
            set batch still_[corners::short $corner]_$pin
            lassign [still_deck [dict get $setups $corner] $pin] text window
            lappend batches [list $batch $text]
            dict set windows $corner $pin $window
        }
    }
    set still_figures {}
    if {[llength $batches]} {
        set logs [run_batches $folder_root $batches]
        foreach corner $liberty_corners {
            foreach pin $still {
                set log [dict get $logs [file join $folder_root still_[corners::short $corner]_$pin]]
                dict set still_figures $corner $pin [still_figures $log [dict get $setups $corner] $pin \
                    [dict get $windows $corner $pin] [dict get $leakage $corner]]
            }
        }
    }

    # MAX_CAPACITANCE
    lassign [max_capacitance $folder_root $setups $arcs] max_capacitance trials

    # GRID AND ITS BEND POINTS
    set liberty_setups {}
    foreach corner $liberty_corners {
        dict set liberty_setups $corner [dict get $setups $corner]
    }
    set transitions [transitions]
    set loads [loads $max_capacitance]
    set results [sweep $folder_root $liberty_setups $arcs $transitions $loads grid]
    lassign [bends $results $transitions $loads] load_bend transition_bend
    if {[lindex $load_bend 1] > $bend_share} {
        set index [lindex $load_bend 0]
        set extra [round [expr {sqrt([lindex $loads $index] * [lindex $loads [expr {$index + 1}]])}]]
        set column [sweep $folder_root $liberty_setups $arcs $transitions [list $extra] load_bend]
        set results [insert_load $results $column [expr {$index + 1}]]
        set loads [linsert $loads [expr {$index + 1}] $extra]
    }
    if {[lindex $transition_bend 1] > $bend_share} {
        set index [lindex $transition_bend 0]
        set extra [round [expr {sqrt([lindex $transitions $index] * [lindex $transitions [expr {$index + 1}]])}]]
        set row [sweep $folder_root $liberty_setups $arcs [list $extra] $loads transition_bend]
        set results [insert_transition $results $row [expr {$index + 1}]]
        set transitions [linsert $transitions [expr {$index + 1}] $extra]
    }

    # RESET WINDOW
    set windows {}
    if {[dict size $registers]} {
        set windows [window_search $folder_root $liberty_setups $max_capacitance]
    }

    # TABLES
    set result [dict create cell $name inputs $inputs outputs $outputs functions $functions registers $registers \
        internal [expr {[dict exists $cell internal] ? [dict get $cell internal] : {}}] \
        bipolars [dict get $setups [lindex $all_corners 0] bipolars] \
        max_capacitance $max_capacitance search $trials transitions $transitions loads $loads \
        load_bend $load_bend transition_bend $transition_bend \
        levels [dict map {corner setup} $setups {dict get $setup swing}]]
    foreach corner $liberty_corners {
        set setup [dict get $setups $corner]
        set corner_result [dict create vdd [dict get $setup vdd] temp [corners::get $corner temp] \
            leakage [dict get $leakage $corner] swing [dict get $setup swing]]
        set arc_tables {}
        set arc_index 0
        foreach arc $arcs {
            set maker [expr {[clocked [lindex $arc 2]] ? "clocked_tables" : "tables"}]
            lappend arc_tables [$maker $arc [dict get $results $corner $arc_index] $setup \
                $inputs [dict get $leakage $corner] $transitions $loads]
            incr arc_index
        }
        dict set corner_result arcs $arc_tables
        set capacitance [capacitances $switching $arc_tables]
        set pin_power {}
        foreach pin $still {
            lassign [dict get $still_figures $corner $pin] pin_capacitance energies
            dict set capacitance $pin $pin_capacitance
            dict set pin_power $pin $energies
        }
        dict set corner_result capacitance $capacitance
        dict set corner_result pin_power $pin_power
        if {[dict size $windows]} {
            dict set corner_result window [dict get $windows $corner]
            dict set corner_result min_period [min_periods [dict get $windows $corner]]
        }
        dict set result corners $corner $corner_result
    }
    return $result
}

# Worst bend of the delay tables along loads and along transitions, each as
# {index share}, the new point going after index
proc char::bends {results transitions loads} {
    set load_bend {-1 0.0}
    set transition_bend {-1 0.0}
    dict for {corner arcs} $results {
        dict for {arc_index sides} $arcs {
            dict for {side_index rows} $sides {
                foreach edge {edge1 edge2} {
                    if {![dict exists [lindex $rows 0 0] $edge delay]} {
                        continue
                    }
                    set table [lmap row $rows {lmap point $row {dict get $point $edge delay}}]
                    foreach row $table {
                        set bend [worst_bend $loads $row]
                        if {[lindex $bend 1] > [lindex $load_bend 1]} {
                            set load_bend $bend
                        }
                    }
                    for {set column 0} {$column < [llength $loads]} {incr column} {
                        set bend [worst_bend $transitions [lmap row $table {lindex $row $column}]]
                        if {[lindex $bend 1] > [lindex $transition_bend 1]} {
                            set transition_bend $bend
                        }
                    }
                }
            }
        }
    }
    return [list $load_bend $transition_bend]
}

proc char::insert_load {results column position} {
    dict for {corner arcs} $results {
        dict for {arc_index sides} $arcs {
            dict for {side_index rows} $sides {
                set extra [dict get $column $corner $arc_index $side_index]
                set merged {}
                foreach row $rows added $extra {
                    lappend merged [linsert $row $position [lindex $added 0]]
                }
                dict set results $corner $arc_index $side_index $merged
            }
        }
    }
    return $results
}

proc char::insert_transition {results row position} {
    dict for {corner arcs} $results {
        dict for {arc_index sides} $arcs {
            dict for {side_index rows} $sides {
                set added [lindex [dict get $row $corner $arc_index $side_index] 0]
                dict set results $corner $arc_index $side_index [linsert $rows $position $added]
            }
        }
    }
    return $results
}

# Largest of several tables, entry by entry
proc char::greatest {tables} {
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        set merged {}
        foreach row $result other $table {
            lappend merged [lmap value $row extra $other {expr {max($value, $extra)}}]
        }
        set result $merged
    }
    return $result
}

# Span of an output's settled levels, or VDD where none were measured
proc char::output_swing {setup output} {
    if {[dict exists $setup swing $output]} {
        lassign [dict get $setup swing $output] low high
        return [expr {$high - $low}]
    }
    return [dict get $setup vdd]
}

# Liberty tables of one arc at one corner. Each entry is the slowest side
# state (the greatest delay, slew and energy apart). Energy is drawn from
# VDD less the leakage of the state reached and, on a rising output, the
# energy that charges the load.
proc char::tables {arc sides setup inputs leakage transitions loads} {
    lassign $arc output related sense side_states condition
    set vdd [dict get $setup vdd]
    set swing [output_swing $setup $output]
    set rise_edge [expr {$sense eq "positive_unate" ? "edge2" : "edge1"}]
    set fall_edge [expr {$sense eq "positive_unate" ? "edge1" : "edge2"}]
    set collected [dict create]
    set supply {}
    set charges {rise {} fall {}}
    set side_index 0
    foreach side $side_states {
        set rows [dict get $sides $side_index]
        foreach {edge after} {edge1 0 edge2 1} {
            set values $side
            lappend values $related $after
            set state [lmap pin $inputs {dict get $values $pin}]
            set leak [dict get $leakage [when $inputs $state]]
            set table_delay {}
            set table_slew {}
            set table_energy {}
            set table_ic {}
            set table_ivdd {}
            set table_ivss {}
            set table_charge {}
            foreach row $rows transition $transitions {
                set delays {}
                set slews {}
                set energies {}
                set currents {}
                set vdd_peaks {}
                set vss_peaks {}
                set charges_drawn {}
                foreach point $row load $loads {
                    set figures [dict get $point $edge]
                    if {$edge eq "edge2"} {
                        dict lappend charges rise [expr {[dict get $figures input] * 1e-3 / $vdd}]
                    } else {
                        dict lappend charges fall [expr {-[dict get $figures input] * 1e-3 / $vdd}]
                    }
                    lappend delays [dict get $figures delay]
                    lappend slews [dict get $figures slew]
                    set energy [expr {[dict get $figures supply_energy] - $leak * [dict get $figures window] * 1e-9}]
                    if {[dict get $figures rising]} {
                        set energy [expr {$energy - $load * $vdd * $swing}]
                    }
                    lappend energies $energy
                    set peak 0.0
                    foreach {instance current} [dict get $figures collector] {
                        set peak [expr {max($peak, $current)}]
                    }
                    lappend currents $peak
                    lappend vdd_peaks [dict get $figures ivdd]
                    lappend vss_peaks [dict get $figures ivss]
                    lappend charges_drawn [dict get $figures charge]
                    lappend supply [dict create when [when [dict keys $side] [dict values $side]] \
                        edge [expr {[dict get $figures rising] ? "rise" : "fall"}] transition $transition load $load \
                        delay [dict get $figures delay] slew [dict get $figures slew] \
                        ivdd [dict get $figures ivdd] ivss [dict get $figures ivss] charge [dict get $figures charge] \
                        ic $peak]
                }
                lappend table_delay $delays
                lappend table_slew $slews
                lappend table_energy $energies
                lappend table_ic $currents
                lappend table_ivdd $vdd_peaks
                lappend table_ivss $vss_peaks
                lappend table_charge $charges_drawn
            }
            foreach {key table} [list delay $table_delay slew $table_slew energy $table_energy ic $table_ic \
                    ivdd $table_ivdd ivss $table_ivss charge $table_charge] {
                dict lappend collected $edge,$key $table
            }
        }
        incr side_index
    }
    set tables [dict create]
    foreach {name edge key} [list cell_rise $rise_edge delay rise_transition $rise_edge slew rise_power $rise_edge energy \
            cell_fall $fall_edge delay fall_transition $fall_edge slew fall_power $fall_edge energy \
            ic_rise $rise_edge ic ic_fall $fall_edge ic \
            ipeak_vdd_rise $rise_edge ivdd ipeak_vdd_fall $fall_edge ivdd ipeak_vss_rise $rise_edge ivss \
            ipeak_vss_fall $fall_edge ivss charge_vdd_rise $rise_edge charge charge_vdd_fall $fall_edge charge] {
        dict set tables $name [greatest [dict get $collected $edge,$key]]
    }
    return [dict create output $output related $related sense $sense when $condition tables $tables supply $supply \
        input_charge $charges]
}

# Input capacitance in pF, charge over swing, averaged over every edge of
# every arc of the pin, as {rise fall capacitance least greatest}
proc char::capacitances {inputs arc_tables} {
    set result {}
    foreach pin $inputs {
        set rises {}
        set falls {}
        foreach table $arc_tables {
            if {[dict get $table related] eq $pin} {
                lappend rises {*}[dict get $table input_charge rise]
                lappend falls {*}[dict get $table input_charge fall]
            }
        }
        if {[llength $rises] == 0 || [llength $falls] == 0} {
            fail "input $pin switches no output, so its capacitance was not measured"
        }
        set rise [expr {[tcl::mathop::+ {*}$rises] / [llength $rises]}]
        set fall [expr {[tcl::mathop::+ {*}$falls] / [llength $falls]}]
        set all [concat $rises $falls]
        dict set result $pin [dict create rise $rise fall $fall capacitance [expr {($rise + $fall) / 2.0}] \
            least [tcl::mathfunc::min {*}$all] greatest [tcl::mathfunc::max {*}$all]]
    }
    return $result
}

# HAND CALCULATIONS
# Figures of one grid point that sign-off does not simulate again, each
# against a hand calculation, as {measured hand ratio}

# Charge from VDD on a rising output: the load's C x swing plus the charge
# that crosses to VSS in the same window
proc char::charge_check {figures load swing} {
    if {![dict get $figures rising]} {
        fail "the charge check takes a rising output, where VDD charges the load"
    }
    set measured [dict get $figures charge]
    set hand [expr {$load * 1e3 * $swing + [dict get $figures crowbar]}]
    return [list $measured $hand [expr {$measured / $hand}]]
}

# Peak VDD current on a rising output: the load's C times the output's
# steepest slope
proc char::peak_check {figures load} {
    if {![dict get $figures rising]} {
        fail "the peak current check takes a rising output, where VDD charges the load"
    }
    if {![dict exists $figures slope]} {
        fail "the peak current check needs the output's slope, which a setup with slope 1 measures"
    }
    set measured [dict get $figures ivdd]
    set hand [expr {$load * [dict get $figures slope]}]
    return [list $measured $hand [expr {$measured / $hand}]]
}

proc char::agrees {check tolerance} {
    return [expr {abs([lindex $check 2] - 1.0) <= $tolerance}]
}

# MAIN

proc char::write_result {path result} {
    set partial $path.part
    set handle [open $partial w]
    dict for {key value} $result {
        puts $handle [list $key $value]
    }
    close $handle
    file rename -force $partial $path
}

proc char::read_result {path} {
    set text [read_text $path]
    if {[catch {dict size $text}] || ![dict exists $text cell] || ![dict exists $text corners]} {
        fail "$path is not a characterisation result"
    }
    return $text
}

if {[info exists argv0] && [file tail $argv0] eq "char.tcl"} {
    set usage "usage: char.tcl CELL NETLIST OUT \[CORNER ...\] (cells are listed in char/cells.tcl)"
    if {[llength $argv] < 3} {
        puts stderr "char: $usage"
        exit 1
    }
    set argv [lassign $argv cell_name netlist_path out_path]
    source [file join $char_folder cells.tcl]
    set status [catch {
        corners::load [file join [file dirname $char_folder] signoff vultar.limits.toml]
        if {![dict exists $cells::library $cell_name]} {
            char::fail "$cell_name is not in char/cells.tcl"
        }
        set cell [dict merge [dict get $cells::library $cell_name] [dict create name $cell_name netlist $netlist_path]]
        set liberty_corners [expr {[llength $argv] ? $argv : $cells::liberty_corners}]
        set began [clock milliseconds]
        set result [char::characterise [file join [file dirname $out_path] $cell_name] $cell $liberty_corners]
        char::write_result $out_path $result
        puts [format "char: %s at %s in %.1f s, max_capacitance %s pF" $cell_name [join $liberty_corners {, }] \
            [expr {([clock milliseconds] - $began) / 1000.0}] [dict get $result max_capacitance]]
    } message]
    if {$status} {
        file delete -force $out_path
        puts stderr $message
        exit 1
    }
}
