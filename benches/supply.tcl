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
    # doubles both errors.
    variable step 0.001                 ;# ns
}

source [file join $supply::root char liberty_read.tcl]
source [file join $supply::root char char.tcl]

proc supply::fail {message} {
    error $message
}

# Each edge is held this long after its ramp. The MOS tail at a large load is slow.
proc supply::hold {load} {
    return [expr {2.0 + 8.0 * $load}]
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

# Bench nodes of a cell's ports, by pin name
proc supply::connections {cell ports input output} {
    set nodes {}
    foreach port $ports {
        switch -nocase -- $port \
            $input {lappend nodes a} \
            $output {lappend nodes y} \
            VDD {lappend nodes vdd} \
            VSS {lappend nodes vss} \
            default {fail "port $port of $cell is neither $input, $output, VDD nor VSS"}
    }
    foreach node {a y vdd vss} pin [list $input $output VDD VSS] {
        if {$node ni $nodes} {
            fail "$cell has no port $pin"
        }
    }
    return $nodes
}

# STIMULUS
# One rising and one falling input edge at each transition, in the order of the
# grid. A ramp from 0 to VDD takes T / 0.6, so 20% to 80% takes T.

proc supply::schedule {transitions load} {
    variable start
    set hold [hold $load]
    set time $start
    set edges {}
    foreach transition $transitions {
        set ramp [expr {$transition / 0.6}]
        foreach edge {rise fall} {
            set end [expr {$time + $ramp + $hold}]
            lappend edges [dict create transition $transition edge $edge begin $time ramp $ramp end $end]
            set time $end
        }
    }
    return $edges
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
# A deck holds the cell as XDUT with its load, fed through `lead` ohm from
# VSUPPLY and VGROUND, or straight from them at 0 ohm. Each edge prints one record:
# edge index=N ivdd= ivss= droop= vss_high= y_end= charge= [q1= ...]
# and one record for each probed npn13g2: probe_q1 points= steps=

proc supply::deck {title includes cell nodes load lead edges vdd bipolars} {
    variable step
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

    append text "\n* INPUT AND CELL\n"
    append text "VIN a 0 [pwl $edges $vdd]\n"
    append text "XDUT $nodes $cell\n"
    append text "CLOAD y 0 [format %.6gp $load]\n"
    set saved {v(vdd) v(vss) v(y) i(vsupply) i(vground)}
    foreach {instance nx} $bipolars {
        lappend saved @q.xdut.$instance.qnpn13g2\[ic\]
    }
    set stop [dict get [lindex $edges end] end]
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
    foreach edge $edges {
        incr index
        set window "from=[ns [dict get $edge begin]] to=[ns [dict get $edge end]]"
        set last [ns [expr {[dict get $edge end] - 0.01}]]
        append text "\n* EDGE $index\n"
        append text "meas tran ivdd_$index max vdd_current $window\n"
        append text "meas tran ivss_$index max vss_current $window\n"
        append text "meas tran droop_$index max droop_voltage $window\n"
        append text "meas tran vss_high_$index max v(vss) $window\n"
        append text "meas tran y_end_$index find v(y) at=$last\n"
        append text "meas tran charge_$index integ vdd_current $window\n"
        set record "edge index=$index ivdd=\$&ivdd_$index ivss=\$&ivss_$index droop=\$&droop_$index\
            vss_high=\$&vss_high_$index y_end=\$&y_end_$index charge=\$&charge_$index"
        foreach {instance nx} $bipolars {
            set name [bipolar_name $instance]
            append text "meas tran ${name}_$index max @q.xdut.$instance.qnpn13g2\[ic\] $window\n"
            append record " $name=\$&${name}_$index"
        }
        append text "echo \"$record\"\n"
    }
    append text ".endc\n.end\n"
    return $text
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
    set records [spice::records $log edge [concat index $needed]]
    if {[llength $records] != [llength $edges]} {
        fail "the run of $cell printed [llength $records] edges, not [llength $edges]"
    }
    set result {}
    foreach record $records edge $edges {
        set level [dict get $record y_end]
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

proc supply::environment {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $::env($name)]} {
            fail "$name names $::env($name), which is missing"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        fail "SIGNOFF_VDD is '$vdd', not a voltage"
    }
    return $vdd
}

# The one arc of the cell: input pin, output pin, transitions and max_capacitance
proc supply::arc {path cell} {
    set outputs [liberty::read $path $cell]
    set arcs {}
    dict for {pin data} $outputs {
        foreach arc [dict get $data arcs] {
            lappend arcs [list [dict get $arc related_pin] $pin [dict get $arc index_1] [dict get $data max_capacitance]]
        }
    }
    if {[llength $arcs] != 1} {
        fail "$cell has [llength $arcs] cell_rise arcs in $path, and the supply bench drives exactly one"
    }
    return [lindex $arcs 0]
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

    set vdd [environment]
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set folder $::env(SIGNOFF_DIR)
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "the given corner"}]
    lassign [arc $path $cell] input output transitions load

    # CELL AND KIT CELLS
    # Each run: folder, cell, netlist, nodes, load, lead, bipolars to probe
    lassign [subckt $netlist $cell] ports bipolars
    set nodes [connections $cell $ports $input $output]
    set runs [list \
        [list $cell $cell $netlist $nodes $load $lead $bipolars] \
        [list ${cell}_unloaded $cell $netlist $nodes $charge_load 0 {}]]
    set kit_netlist [file join [spice::kit] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    foreach {kit_cell pins} $compared {
        set kit_ports [lindex [subckt $kit_netlist $kit_cell] 0]
        set kit_nodes [connections $kit_cell $kit_ports [dict get $pins input] [dict get $pins output]]
        lappend runs [list $kit_cell $kit_cell $kit_netlist $kit_nodes $load $lead {}]
    }

    # RUNS
    set folders {}
    set schedules {}
    foreach run $runs {
        lassign $run name run_cell include run_nodes run_load run_lead run_bipolars
        set edges [schedule $transitions $run_load]
        set title "supply bench, $run_cell at [format %.6g $run_load] pF, leads of $run_lead ohm, $corner"
        set text [deck $title [list $header $include] $run_cell $run_nodes $run_load $run_lead $edges $vdd $run_bipolars]
        lappend folders [prepare [file join $folder supply_$name] $text]
        lappend schedules $edges
    }
    set logs [spice::run_all $folders 1]

    # FIGURES
    set needed {ivdd ivss droop vss_high y_end charge}
    set names [lmap {instance nx} $bipolars {bipolar_name $instance}]
    set log [dict get $logs [lindex $folders 0]]
    foreach {instance nx} $bipolars {
        set name [bipolar_name $instance]
        set probe [lindex [spice::records $log probe_$name {points steps}] 0]
        if {$probe eq "" || [dict get $probe points] != [dict get $probe steps]} {
            fail "the run of $cell has no collector current of $instance (@q.xdut.$instance.qnpn13g2\[ic\])"
        }
    }
    set records [edge_records $log $cell [lindex $schedules 0] $vdd [concat $needed $names]]
    set figures [lead_figures $records]
    foreach name $names {
        lappend figures ${name}_ic_ma [expr {1e3 * [largest $records $name]}]
    }
    lappend figures worst_transition_ns [worst_transition $records]
    set unloaded [edge_records [dict get $logs [lindex $folders 1]] $cell [lindex $schedules 1] $vdd $needed]
    lappend figures charge_rise_fc [charge $unloaded rise] charge_fall_fc [charge $unloaded fall]
    foreach {kit_cell pins} $compared kit_folder [lrange $folders 2 end] kit_edges [lrange $schedules 2 end] {
        set kit_records [edge_records [dict get $logs $kit_folder] $kit_cell $kit_edges $vdd $needed]
        foreach {name value} [lead_figures $kit_records] {
            lappend figures [dict get $pins prefix]_$name $value
        }
    }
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
        set text [deck $title [list $header $netlist] $cell $nodes $run_load $resistance $edges $vdd {}]
        lappend folders [prepare [file join $folder $name] $text]
        lappend schedules $edges
    }
    set logs [spice::run_all $folders 1]
    set needed {ivdd ivss droop vss_high y_end charge}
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
