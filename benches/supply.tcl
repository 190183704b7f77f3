namespace eval supply {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable liberty build/lib/vultar_typ_1p20V_25C.lib
    variable lead 10.0                  ;# ohm in each supply lead
    variable start 0.2                  ;# ns before the first edge
    variable charge_load 0.001          ;# pF
    variable settled 0.1                ;# share of VDD the output must be within at each edge's end
    variable agreement 0.15             ;# droop against the hand calculation
    variable compared {
        sg13g2_buf_8 {prefix buf8 input A output X}
        sg13g2_buf_16 {prefix buf16 input A output X}
    }

    # Q1's peak and the charge converge only to first order in the time step and
    # read high. At typ, 1 ps reads them 0.5% and 3% above 0.5 ps, and 2 ps
    # doubles both errors. A cell without npn13G2 runs at a largest step of
    # 5 ps, which moved every figure of vultar_pfd_1 by under 0.1% against 1 ps
    # (typical corner).
    variable step 0.001                 ;# ns
    variable mos_step 0.005             ;# ns
    variable hold_rate 8.0              ;# ns per pF of load, the least
}

source [file join $supply::root char liberty_read.tcl]
source [file join $supply::root char char.tcl]
source [file join $supply::root char cells.tcl]

proc supply::fail {message} {
    error $message
}

# Each edge is held this long after its ramp. The MOS tail at a large load
# is slow, and slower in a cell that the characteriser gives a longer hold.
proc supply::hold {load {rate 8.0}} {
    return [expr {2.0 + $rate * $load}]
}

proc supply::rate {cell} {
    variable hold_rate
    set rate $hold_rate
    if {[dict exists $cells::library $cell hold_per_pf]} {
        set rate [expr {max($rate, [dict get $cells::library $cell hold_per_pf])}]
    }
    return $rate
}

# NETLISTS

# Ports and npn13g2 instances of one .subckt, as {ports {instance nx ...}}
proc supply::subckt {path cell} {
    if {[catch {char::netlist $path $cell} found]} {
        fail [regsub {^char: } $found {}]
    }
    lassign $found ports bipolars
    return [list $ports [concat {*}$bipolars]]
}

proc supply::bipolar_name {instance} {
    set name [string range $instance 1 end]
    if {![regexp {^[a-z]\w*$} $name]} {
        set name $instance
    }
    return $name
}

# Bench nodes of a cell's ports: the driven input is a, the loaded output y,
# other inputs are tied to nodes of their own name and other outputs left on
# nodes of theirs
proc supply::connections {cell ports input output {others {}}} {
    set nodes {}
    foreach port $ports {
        if {[string equal -nocase $port $input]} {
            lappend nodes a
        } elseif {[string equal -nocase $port $output]} {
            lappend nodes y
        } elseif {[string toupper $port] in {VDD VSS}} {
            lappend nodes [string tolower $port]
        } elseif {[lsearch -exact -nocase $others $port] >= 0} {
            lappend nodes pin_[string tolower $port]
        } else {
            fail "port $port of $cell is neither $input, $output, VDD nor VSS"
        }
    }
    foreach node {a y vdd vss} pin [list $input $output VDD VSS] {
        if {$node ni $nodes} {
            fail "$cell has no port $pin"
        }
    }
    return $nodes
}

# STIMULUS
# Windows of input edges, the pin and edge pairs of `order` at each transition
# in the order of the grid. A ramp from 0 to VDD takes T / 0.6, so 20% to
# 80% takes T.

proc supply::windows {transitions order load rate} {
    variable start
    set hold [hold $load $rate]
    set time $start
    set windows {}
    foreach transition $transitions {
        set ramp [expr {$transition / 0.6}]
        foreach {pin edge} $order {
            set end [expr {$time + $ramp + $hold}]
            lappend windows [dict create pin $pin transition $transition edge $edge begin $time ramp $ramp end $end]
            set time $end
        }
    }
    return $windows
}

# One rising and one falling edge of the driven input at each transition
proc supply::schedule {transitions load {rate 8.0}} {
    return [windows $transitions {a rise a fall} $load $rate]
}

proc supply::ns {value} {
    return [format %.6gn $value]
}

proc supply::pwl {edges vdd} {
    set points [list 0 0]
    foreach edge $edges {
        set begin [dict get $edge begin]
        set top [expr {$begin + [dict get $edge ramp]}]
        if {[dict get $edge edge] eq "rise"} {
            lappend points [ns $begin] 0 [ns $top] $vdd
        } else {
            lappend points [ns $begin] $vdd [ns $top] 0
        }
    }
    return "PWL([join $points { }])"
}

# DECKS
# A deck holds the cell as XDUT with a load on each output node, fed through
# `lead` ohm from VSUPPLY and VGROUND, or straight from them at 0 ohm.
# Sources give each driven or tied input node its waveform. Each window prints
# one record:
# edge index=N ivdd= ivss= droop= vss_high= charge= end_NODE= ... [q1= ...]
# and one record for each probed npn13g2: probe_q1 points= steps=

proc supply::deck {title includes cell nodes loads lead windows vdd bipolars sources {step 0.001}} {
    set text "* $title\n"
    foreach path $includes {
        append text ".include [file normalize $path]\n"
    }

    append text "\n* SUPPLY AND LEADS\n"
    if {$lead > 0} {
        append text "VSUPPLY supply 0 $vdd\nRVDD supply vdd $lead\nRVSS vss ground $lead\nVGROUND ground 0 0\n"
    } else {
        append text "VSUPPLY vdd 0 $vdd\nVGROUND vss 0 0\n"
    }

    append text "\n* INPUTS AND CELL\n"
    dict for {node wave} $sources {
        append text "V[string toupper $node] $node 0 $wave\n"
    }
    append text "XDUT $nodes $cell\n"
    set saved {v(vdd) v(vss) i(vsupply) i(vground)}
    dict for {node load} $loads {
        append text "CLOAD_$node $node 0 [format %.6gp $load]\n"
        lappend saved v($node)
    }
    foreach {instance nx} $bipolars {
        lappend saved @q.xdut.$instance.qnpn13g2\[ic\]
    }
    set stop [dict get [lindex $windows end] end]
    append text "\n.save [join $saved { }]\n"
    append text ".tran [ns $step] [ns $stop] 0 [ns $step]\n"

    append text "\n.control\nrun\n"
    append text "let vdd_current = -i(vsupply)\nlet vss_current = i(vground)\nlet droop_voltage = $vdd - v(vdd)\n"

    # A probe of a missing device is an empty vector, and meas reads 0 from it
    append text "let steps = length(time)\n"
    foreach {instance nx} $bipolars {
        set name [bipolar_name $instance]
        append text "let points_$name = length(@q.xdut.$instance.qnpn13g2\[ic\])\n"
        append text "echo \"probe_$name points=\$&points_$name steps=\$&steps\"\n"
    }
    set index 0
    foreach window $windows {
        incr index
        set span "from=[ns [dict get $window begin]] to=[ns [dict get $window end]]"
        set last [ns [expr {[dict get $window end] - 0.01}]]
        append text "\n* EDGE $index\n"
        append text "meas tran ivdd_$index max vdd_current $span\n"
        append text "meas tran ivss_$index max vss_current $span\n"
        append text "meas tran droop_$index max droop_voltage $span\n"
        append text "meas tran vss_high_$index max v(vss) $span\n"
        append text "meas tran charge_$index integ vdd_current $span\n"
        set record "edge index=$index ivdd=\$&ivdd_$index ivss=\$&ivss_$index droop=\$&droop_$index\
            vss_high=\$&vss_high_$index charge=\$&charge_$index"
        foreach node [dict keys $loads] {
            append text "meas tran end_${node}_$index find v($node) at=$last\n"
            append record " end_$node=\$&end_${node}_$index"
        }
        foreach {instance nx} $bipolars {
            set name [bipolar_name $instance]
            append text "meas tran ${name}_$index max @q.xdut.$instance.qnpn13g2\[ic\] $span\n"
            append record " $name=\$&${name}_$index"
        }
        append text "echo \"$record\"\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# Sources of a one-input run: the edges on a, other inputs tied
proc supply::sources {edges vdd ties} {
    set sources [dict create a [pwl $edges $vdd]]
    dict for {pin level} $ties {
        dict set sources pin_[string tolower $pin] [expr {$level * $vdd}]
    }
    return $sources
}

proc supply::prepare {folder text} {
    spice::prepare $folder $text
    set handle [open [file join $folder .spiceinit] a]
    puts $handle "set num_threads=1"
    close $handle
    return $folder
}

# RESULTS

# Records of one run in the order of the edges, each with its output edge
proc supply::edge_records {log cell edges vdd needed} {
    variable settled
    set records [spice::records $log edge [concat index end_y $needed]]
    if {[llength $records] != [llength $edges]} {
        fail "the run of $cell printed [llength $records] edges, not [llength $edges]"
    }
    set result {}
    foreach record $records edge $edges {
        set level [dict get $record end_y]
        if {$level > (1 - $settled) * $vdd} {
            dict set record output rise
        } elseif {$level < $settled * $vdd} {
            dict set record output fall
        } else {
            fail "the output of $cell stood at [format %.3f $level] V at the end of the input's [dict get $edge edge]\
                at [dict get $edge transition] ns, not settled to a rail"
        }
        lappend result [dict merge $edge $record]
    }
    foreach {first second} $result {
        if {[dict get $first output] eq [dict get $second output]} {
            fail "the output of $cell did not switch at [dict get $first transition] ns"
        }
    }
    return $result
}

proc supply::largest {records key} {
    set best ""
    foreach record $records {
        set value [dict get $record $key]
        if {$best eq "" || $value > $best} {
            set best $value
        }
    }
    return $best
}

# Worst of the lead figures over every edge, as name and value
proc supply::lead_figures {records} {
    return [list \
        ipeak_vdd_ma [expr {1e3 * [largest $records ivdd]}] \
        ipeak_vss_ma [expr {1e3 * [largest $records ivss]}] \
        droop_mv [expr {1e3 * [largest $records droop]}] \
        bounce_mv [expr {1e3 * [largest $records vss_high]}]]
}

proc supply::worst_transition {records} {
    set best ""
    foreach record $records {
        set value [expr {max([dict get $record ivdd], [dict get $record ivss])}]
        if {$best eq "" || $value > $best} {
            set best $value
            set transition [dict get $record transition]
        }
    }
    return $transition
}

proc supply::charge {records output} {
    set best ""
    foreach record $records {
        if {[dict get $record output] ne $output} {
            continue
        }
        set value [dict get $record charge]
        if {$best eq "" || $value > $best} {
            set best $value
        }
    }
    if {$best eq ""} {
        fail "the unloaded cell's output never had a $output"
    }
    return [expr {1e15 * $best}]
}

# INPUTS

# Arcs of the cell as {input output transitions max_capacitance timing_type
# rises}, where rises tells whether the arc has a cell_rise table
proc supply::arcs {path cell} {
    set outputs [liberty::read $path $cell]
    set arcs {}
    dict for {pin data} $outputs {
        foreach arc [dict get $data arcs] {
            lappend arcs [list [dict get $arc related_pin] $pin [dict get $arc index_1] [dict get $data max_capacitance] \
                [dict get $arc timing_type] [dict exists $arc cell_rise]]
        }
    }
    return $arcs
}

# Each level of the inputs that the bench does not drive: all low, then all high
proc supply::tie_states {others} {
    if {[llength $others] == 0} {
        return [list {}]
    }
    set states {}
    foreach level {0 1} {
        set state {}
        foreach pin $others {
            dict set state $pin $level
        }
        lappend states $state
    }
    return $states
}

# MAIN

proc supply::main {arguments} {
    variable root
    variable liberty
    variable lead
    variable charge_load
    variable compared
    set path [file join $root $liberty]
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -liberty {set arguments [lassign $arguments path]}
            default {fail "unknown option $option"}
        }
    }
    if {[llength $arguments] != 1} {
        fail "usage: tclsh benches/supply.tcl ?-liberty PATH? CELL"
    }
    set cell [lindex $arguments 0]

    set vdd [spice::signoff_environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}]
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set folder $::env(SIGNOFF_DIR)
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "the given corner"}]
    set arcs [arcs $path $cell]
    lassign [subckt $netlist $cell] ports bipolars
    set types [lsort -unique [lmap arc $arcs {lindex $arc 4}]]
    if {$types eq "rising_edge"} {
        return [clocked_figures $cell $ports $netlist $header $folder $vdd $corner $arcs]
    }
    if {[llength $arcs] != 1} {
        fail "$cell has [llength $arcs] cell_rise arcs in $path, and the supply bench drives exactly one"
    }
    lassign [lindex $arcs 0] input output transitions load

    # CELL AND KIT CELLS
    # Each run: folder, cell, netlist, nodes, load, lead, bipolars to probe, tied
    # inputs. A cell with inputs that the arc does not name runs with them all
    # low and all high.
    set others {}
    foreach port $ports {
        if {[string toupper $port] ni [list [string toupper $input] [string toupper $output] VDD VSS]} {
            lappend others $port
        }
    }
    set nodes [connections $cell $ports $input $output $others]
    set runs {}
    set unloaded_runs {}
    set index 0
    foreach ties [tie_states $others] {
        set suffix [expr {$index ? "_ties$index" : ""}]
        lappend runs [list $cell$suffix $cell $netlist $nodes $load $lead $bipolars $ties]
        lappend unloaded_runs [list ${cell}_unloaded$suffix $cell $netlist $nodes $charge_load 0 {} $ties]
        incr index
    }
    set rate [rate $cell]
    variable step
    variable mos_step
    set run_step [expr {[llength $bipolars] ? $step : $mos_step}]
    set kit_runs {}
    if {[llength $bipolars]} {
        set kit_netlist [file join [spice::kit] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
        foreach {kit_cell pins} $compared {
            set kit_ports [lindex [subckt $kit_netlist $kit_cell] 0]
            set kit_nodes [connections $kit_cell $kit_ports [dict get $pins input] [dict get $pins output]]
            lappend kit_runs [list $kit_cell $kit_cell $kit_netlist $kit_nodes $load $lead {} {}]
        }
    }

    # RUNS
    set folders {}
    set schedules {}
    foreach run [concat $runs $unloaded_runs $kit_runs] {
        lassign $run name run_cell include run_nodes run_load run_lead run_bipolars ties
        set edges [schedule $transitions $run_load $rate]
        set title "supply bench, $run_cell at [format %.6g $run_load] pF, leads of $run_lead ohm, $corner"
        set text [deck $title [list $header $include] $run_cell $run_nodes [dict create y $run_load] $run_lead $edges \
            $vdd $run_bipolars [sources $edges $vdd $ties] $run_step]
        dict set folders $name [prepare [file join $folder supply_$name] $text]
        dict set schedules $name $edges
    }
    set logs [spice::run_all [dict values $folders] 1]

    # FIGURES
    set needed {ivdd ivss droop vss_high charge}
    set names [lmap {instance nx} $bipolars {bipolar_name $instance}]
    set records {}
    foreach run $runs {
        set name [lindex $run 0]
        set log [dict get $logs [dict get $folders $name]]
        foreach {instance nx} $bipolars {
            set probe_name [bipolar_name $instance]
            set probe [lindex [spice::records $log probe_$probe_name {points steps}] 0]
            if {$probe eq "" || [dict get $probe points] != [dict get $probe steps]} {
                fail "the run of $cell has no collector current of $instance (@q.xdut.$instance.qnpn13g2\[ic\])"
            }
        }
        lappend records {*}[edge_records $log $cell [dict get $schedules $name] $vdd [concat $needed $names]]
    }
    set figures [lead_figures $records]
    foreach name $names {
        lappend figures ${name}_ic_ma [expr {1e3 * [largest $records $name]}]
    }
    lappend figures worst_transition_ns [worst_transition $records]
    set unloaded {}
    foreach run $unloaded_runs {
        set name [lindex $run 0]
        lappend unloaded {*}[edge_records [dict get $logs [dict get $folders $name]] $cell [dict get $schedules $name] $vdd $needed]
    }
    lappend figures charge_rise_fc [charge $unloaded rise] charge_fall_fc [charge $unloaded fall]
    foreach run $kit_runs {
        lassign $run kit_cell
        set kit_records [edge_records [dict get $logs [dict get $folders $kit_cell]] $kit_cell \
            [dict get $schedules $kit_cell] $vdd $needed]
        foreach {name value} [lead_figures $kit_records] {
            lappend figures [dict get $compared $kit_cell prefix]_$name $value
        }
    }
    return $figures
}

# CLOCKED CELLS
# Cells whose registers are set by their clocks and all cleared once all are
# set (vultar_pfd_1). Each clock's arc with a rise table names the output it
# sets. At each transition of the grid the clocks rise in both
# orders, so that each output rises alone and both fall together, and every
# edge of every clock is a window of its own.

proc supply::clocked_order {clocks} {
    lassign $clocks first second
    return [list $first rise $second rise $first fall $second fall \
        $second rise $first rise $second fall $first fall]
}

# The registers after each window, as a list of {clock set} dicts
proc supply::clocked_states {clocks windows} {
    set state [dict create]
    foreach clock $clocks {
        dict set state $clock 0
    }
    set states {}
    foreach window $windows {
        if {[dict get $window edge] eq "rise"} {
            dict set state [dict get $window pin] 1
        }
        if {[lsearch -exact [dict values $state] 0] < 0} {
            dict for {clock level} $state {
                dict set state $clock 0
            }
        }
        lappend states $state
    }
    return $states
}

proc supply::clocked_schedule {clocks transitions load {rate 8.0}} {
    return [windows $transitions [clocked_order $clocks] $load $rate]
}

proc supply::clocked_wave {pin windows vdd} {
    set points [list 0 0]
    foreach window $windows {
        if {[dict get $window pin] ne $pin} {
            continue
        }
        set begin [dict get $window begin]
        set top [expr {$begin + [dict get $window ramp]}]
        set from [expr {[dict get $window edge] eq "rise" ? 0 : $vdd}]
        lappend points [ns $begin] $from [ns $top] [expr {$vdd - $from}]
    }
    return "PWL([join $points { }])"
}

# Records of a clocked run, each output checked against the register's state
proc supply::clocked_records {log cell windows states outputs vdd} {
    variable settled
    set needed {ivdd ivss droop vss_high charge}
    dict for {clock output} $outputs {
        lappend needed end_out_[string tolower $output]
    }
    set records [spice::records $log edge [concat index $needed]]
    if {[llength $records] != [llength $windows]} {
        fail "the run of $cell printed [llength $records] edges, not [llength $windows]"
    }
    set result {}
    set before [dict map {clock output} $outputs {set output 0}]
    foreach record $records window $windows state $states {
        set rose 0
        set fell 0
        dict for {clock output} $outputs {
            set level [dict get $record end_out_[string tolower $output]]
            set expected [dict get $state $clock]
            if {abs($level - $expected * $vdd) > $settled * $vdd} {
                fail "$output of $cell stood at [format %.3f $level] V at the end of [dict get $window pin]'s\
                    [dict get $window edge] at [dict get $window transition] ns, where $expected was due"
            }
            if {$expected && ![dict get $before $clock]} {
                set rose 1
            }
            if {!$expected && [dict get $before $clock]} {
                set fell 1
            }
        }
        set before $state
        dict set record output [expr {$rose ? "rise" : ($fell ? "fall" : "none")}]
        lappend result [dict merge $window $record]
    }
    return $result
}

proc supply::clocked_figures {cell ports netlist header folder vdd corner arcs} {
    variable lead
    variable charge_load
    set outputs {}
    set load 0.0
    foreach arc $arcs {
        lassign $arc clock output transitions arc_load type rises
        if {!$rises} {
            continue
        }
        dict set outputs $clock $output
        set load [expr {max($load, $arc_load)}]
    }
    set clocks [dict keys $outputs]
    set nodes {}
    foreach port $ports {
        set pin [string toupper $port]
        if {$pin in {VDD VSS}} {
            lappend nodes [string tolower $pin]
        } elseif {[lsearch -exact -nocase $clocks $port] >= 0} {
            lappend nodes in_[string tolower $port]
        } elseif {[lsearch -exact -nocase [dict values $outputs] $port] >= 0} {
            lappend nodes out_[string tolower $port]
        } else {
            fail "port $port of $cell is neither a clock, an output nor a supply"
        }
    }

    set runs [list $cell $load $lead ${cell}_unloaded $charge_load 0]
    set folders {}
    set schedules {}
    variable mos_step
    set rate [rate $cell]
    foreach {name run_load run_lead} $runs {
        set windows [clocked_schedule $clocks $transitions $run_load $rate]
        set sources {}
        foreach clock $clocks {
            dict set sources in_[string tolower $clock] [clocked_wave $clock $windows $vdd]
        }
        set loads {}
        dict for {clock output} $outputs {
            dict set loads out_[string tolower $output] $run_load
        }
        set title "supply bench, $cell at [format %.6g $run_load] pF on each output, leads of $run_lead ohm, $corner"
        set text [deck $title [list $header $netlist] $cell $nodes $loads $run_lead $windows $vdd {} $sources $mos_step]
        dict set folders $name [prepare [file join $folder supply_$name] $text]
        dict set schedules $name $windows
    }
    set logs [spice::run_all [dict values $folders] 1]

    set results {}
    foreach {name run_load run_lead} $runs {
        set windows [dict get $schedules $name]
        dict set results $name [clocked_records [dict get $logs [dict get $folders $name]] $cell $windows \
            [clocked_states $clocks $windows] $outputs $vdd]
    }
    set records [dict get $results $cell]
    set figures [lead_figures $records]
    lappend figures worst_transition_ns [worst_transition $records]
    set unloaded [dict get $results ${cell}_unloaded]
    lappend figures charge_rise_fc [charge $unloaded rise] charge_fall_fc [charge $unloaded fall]
    return $figures
}

# DROOP HAND CALCULATION
# The droop through the lead should be the peak VDD current of the cell fed
# straight from its supply times the lead resistance. Each side runs at its own
# load, so that a test can load the bench alone. Returns the peak current, the
# droop, the hand calculation and whether they agree.

proc supply::droop_check {cell netlist corner transition load hand_load folder {input A} {output Y}} {
    variable lead
    variable agreement
    set kit [spice::kit]
    set vdd [corners::get $corner vdd]
    file mkdir $folder
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts $handle "* $corner\n[corners::models $corner $kit].param vdd=$vdd"
    close $handle

    set ports [lindex [subckt $netlist $cell] 0]
    set nodes [connections $cell $ports $input $output]
    set folders {}
    set schedules {}
    foreach {name resistance run_load} [list ideal 0 $hand_load leads $lead $load] {
        set edges [schedule [list $transition] $run_load]
        set title "supply hand check of $cell, $name, $run_load pF, $transition ns, $corner"
        set text [deck $title [list $header $netlist] $cell $nodes [dict create y $run_load] $resistance $edges $vdd {} \
            [sources $edges $vdd {}]]
        lappend folders [prepare [file join $folder $name] $text]
        lappend schedules $edges
    }
    set logs [spice::run_all $folders 1]
    set needed {ivdd ivss droop vss_high charge}
    set ideal [edge_records [dict get $logs [lindex $folders 0]] $cell [lindex $schedules 0] $vdd $needed]
    set leads [edge_records [dict get $logs [lindex $folders 1]] $cell [lindex $schedules 1] $vdd $needed]

    set current [expr {1e3 * [largest $ideal ivdd]}]
    set hand [expr {$current * $lead}]
    set droop [dict get [lead_figures $leads] droop_mv]
    set difference [expr {($droop - $hand) / $hand}]
    return [dict create ipeak_ma $current hand_mv $hand droop_mv $droop difference $difference \
        agrees [expr {abs($difference) <= $agreement}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {supply::main $argv} figures]} {
        puts stderr "supply: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
