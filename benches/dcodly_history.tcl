namespace eval history {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell vultar_dcodly_1
    variable code {D0 1 D1 1 D2 1}      ;# the side state that the tables hold
    variable transitions {0.01 0.1768}  ;# ns, 20% to 80%, of both histories

    # A stage of a running ring drives the input of the next one, a few fF,
    # so the running history is judged at the two light loads only
    variable loads {
        settled {0.001 0.006694 0.04481 0.3}
        running {0.001 0.006694}
    }
    variable grid_tolerance 1e-3        ;# relative, against the Liberty's indexes
    variable share 0.05                 ;# of the ngspice figure
    variable floor 0.002                ;# ns
    variable high_time 1.0              ;# ns from Y's 50% rise to A's 50% rise in the running history
    variable start 0.1                  ;# ns before the first edge
    variable spacing_tolerance 0.5      ;# ps, of the running history's 1 ns
    variable slew_low 0.2
    variable slew_high 0.8
    variable rail_share 0.9             ;# of VDD, the least peak of Y before a fall that the tables describe
}

source [file join $history::root char liberty_read.tcl]
source [file join $history::root char char.tcl]
source [file join $history::root char cells.tcl]

proc history::fail {message} {
    error $message
}

# GRID
# A point is named by its transition and load, with p for the decimal point
# (t0p01_c0p3).

proc history::label {transition load} {
    return [string map {. p} "t[format %.6g $transition]_c[format %.6g $load]"]
}

# Position of a value in an index, within the relative tolerance
proc history::position {index value what} {
    variable grid_tolerance
    set position 0
    foreach entry $index {
        if {abs($entry - $value) <= $grid_tolerance * abs($value)} {
            return $position
        }
        incr position
    }
    fail "$what [format %.6g $value] is not in the Liberty's index ([join $index {, }])"
}

# LIBERTY
# The A-to-Y arc's cell_fall and fall_transition, in ns, with its indexes

proc history::tables {path} {
    variable cell
    if {[catch {liberty::read $path $cell} outputs]} {
        fail [regsub {^liberty: } $outputs {}]
    }
    if {![dict exists $outputs Y]} {
        fail "$path: $cell has no output Y"
    }
    set found {}
    foreach arc [dict get $outputs Y arcs] {
        if {[dict get $arc related_pin] eq "A"} {
            lappend found $arc
        }
    }
    if {[llength $found] != 1} {
        fail "$path: $cell has [llength $found] timing groups from A to Y, not one"
    }
    set arc [lindex $found 0]
    foreach kind {cell_fall fall_transition} {
        if {![dict exists $arc $kind]} {
            fail "$path: the arc from A to Y of $cell has no $kind"
        }
        set rows [dict get $arc $kind]
        if {[llength $rows] != [llength [dict get $arc index_1]]} {
            fail "$path: $kind of $cell has [llength $rows] rows for [llength [dict get $arc index_1]] transitions"
        }
        foreach row $rows {
            if {[llength $row] != [llength [dict get $arc index_2]]} {
                fail "$path: a row of $kind of $cell has [llength $row] values for [llength [dict get $arc index_2]] loads"
            }
        }
    }
    return [dict filter $arc key index_1 index_2 cell_fall fall_transition]
}

# The table's value at a point of the grid, in ns
proc history::table_value {tables kind transition load} {
    set row [position [dict get $tables index_1] $transition "transition"]
    set column [position [dict get $tables index_2] $load "load"]
    return [lindex [dict get $tables $kind] $row $column]
}

# COMPARISON
# Miss of the table against ngspice, as a share of the bound of 5% or 2 ps,
# whichever is greater, so that 1 is the limit

proc history::ratio {table measured} {
    variable share
    variable floor
    if {![string is double -strict $table] || ![string is double -strict $measured] || $measured <= 0} {
        fail "cannot compare the table's $table ns with the ngspice figure of $measured ns"
    }
    return [expr {abs($table - $measured) / max($share * $measured, $floor)}]
}

proc history::greatest {values} {
    if {![llength $values]} {
        fail "no ratio to take the greatest of"
    }
    set best [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value > $best} {
            set best $value
        }
    }
    return $best
}

# NETLIST

# Nodes of the cell's ports in the order of its .subckt line
proc history::nodes {netlist} {
    variable cell
    if {[catch {char::netlist $netlist $cell} found]} {
        fail [regsub {^char: } $found {}]
    }
    set ports [lindex $found 0]
    set nodes {}
    foreach port $ports {
        set node [string tolower $port]
        if {$node ni {a d0 d1 d2 y vdd vss}} {
            fail "$netlist: port $port of $cell is not one of A D0 D1 D2 Y VDD VSS"
        }
        lappend nodes $node
    }
    foreach node {a d0 d1 d2 y vdd vss} {
        if {$node ni $nodes} {
            fail "$netlist: $cell has no port [string toupper $node]"
        }
    }
    return $nodes
}

# DECKS
# Each deck prints one line:
# edge a_mid= y_rise= y_mid= y_high= y_low= peak= (times in ps, peak in V)
# where y_rise is Y's 50% rise of the running history and y_high is missing
# when Y never reached the 80% level before it fell.

proc history::number {value} {
    return [format %.6g $value]
}

# Largest time step in ps. At 44.81 fF a step of 5 ps moved delay and slew by
# under 0.1 ps against 1 ps (typical corner, 176.8 ps input).
proc history::step {load} {
    return [expr {$load <= 0.01 ? 1 : 5}]
}

# Time to hold after an input edge, in ns
proc history::hold {load} {
    variable cell
    return [expr {1.5 + [dict get $cells::library $cell hold_per_pf] * $load}]
}

proc history::head {title header netlist nodes vdd load} {
    variable cell
    variable code
    set text "* $title\n"
    append text ".include [file normalize $header]\n.include [file normalize $netlist]\n"
    append text "VVDD vdd 0 [number $vdd]\nVVSS vss 0 0\n"
    foreach {pin level} $code {
        append text "V$pin [string tolower $pin] 0 [number [expr {$level * $vdd}]]\n"
    }
    append text "XDUT [join $nodes] $cell\n"
    append text "CLOAD y 0 [number $load]p\n"
    return $text
}

# Measures of Y's fall from `from` to `to` (ngspice values in seconds) and
# the record line
proc history::measures {vdd from to} {
    variable slew_low
    variable slew_high
    set half [number [expr {$vdd / 2}]]
    set high [number [expr {$slew_high * $vdd}]]
    set low [number [expr {$slew_low * $vdd}]]
    set text "meas tran a_mid WHEN v(a)=$half RISE=1 TD=$from\n"
    append text "meas tran y_mid WHEN v(y)=$half FALL=1 TD=$from\n"
    append text "meas tran y_low WHEN v(y)=$low FALL=1 TD=$from\n"
    append text "meas tran peak MAX v(y) FROM=$from TO=$to\n"
    append text "let a_mid_ps = a_mid * 1e12\nlet y_mid_ps = y_mid * 1e12\nlet y_low_ps = y_low * 1e12\n"
    set fields {a_mid=$&a_mid_ps y_rise=$&y_rise_ps y_mid=$&y_mid_ps y_low=$&y_low_ps peak=$&peak}
    append text "if peak > $high\n"
    append text "meas tran y_high WHEN v(y)=$high FALL=1 TD=$from\n"
    append text "let y_high_ps = y_high * 1e12\n"
    append text "echo \"edge [join $fields] y_high=\$&y_high_ps\"\n"
    append text "else\n"
    append text "echo \"edge [join $fields]\"\n"
    append text "end\n"
    return $text
}

# Settled: the operating point with A low, then A rises
proc history::settled_deck {header netlist nodes vdd corner transition load} {
    variable cell
    variable start
    set ramp [expr {$transition / 0.6}]
    set stop [expr {$start + $ramp + [hold $load]}]
    set step [step $load]
    set text [head "$cell settled, A rising in $transition ns into $load pF, $corner" $header $netlist $nodes $vdd $load]
    append text "VA a 0 PWL(0 0 [number $start]n 0 [number [expr {$start + $ramp}]]n [number $vdd])\n"
    append text ".control\nset num_threads=1\n"
    append text "tran ${step}p [number $stop]n 0 ${step}p\n"
    append text "let y_rise_ps = 0\n"
    append text [measures $vdd [number $start]n [number $stop]n]
    append text ".endc\n.end\n"
    return $text
}

# Running: A falls from the operating point with A high, then a first run
# finds Y's 50% rise and a second starts A's rise so that A crosses 50%
# exactly 1 ns later
proc history::running_deck {header netlist nodes vdd corner transition load} {
    variable cell
    variable start
    variable high_time
    set ramp [expr {$transition / 0.6}]
    set half [number [expr {$vdd / 2}]]
    set hold [hold $load]
    set first_stop [expr {$start + $ramp + $hold}]
    set step [step $load]
    set text [head "$cell running, Y high $high_time ns, A rising in $transition ns into $load pF, $corner" \
        $header $netlist $nodes $vdd $load]
    append text ".param rise_start = [number $first_stop]n\n"
    append text "VA a 0 PWL(0 [number $vdd] [number $start]n [number $vdd] [number [expr {$start + $ramp}]]n 0\
        {rise_start} 0 {rise_start + [number $ramp]n} [number $vdd])\n"
    append text ".control\nset num_threads=1\n"
    append text "tran ${step}p [number $first_stop]n 0 ${step}p\n"
    append text "meas tran y_first WHEN v(y)=$half RISE=1\n"
    append text "let rise_start = y_first + [number [expr {($high_time - $ramp / 2) * 1e-9}]]\n"
    append text "let stop = rise_start + [number [expr {($ramp + $hold) * 1e-9}]]\n"
    append text "set rise_time = \$&rise_start\nset stop_time = \$&stop\n"
    append text "alterparam rise_start = \$rise_time\nreset\n"
    append text "tran ${step}p \$stop_time 0 ${step}p\n"
    append text "meas tran y_rise WHEN v(y)=$half RISE=1\n"
    append text "let y_rise_ps = y_rise * 1e12\n"
    append text [measures $vdd {$rise_time} {$stop_time}]
    append text ".endc\n.end\n"
    return $text
}

# RECORDS

# Delay and slew of Y's fall in ns from a run's log, and Y's peak in V
# from A's rise on. The slew is empty where Y fell before it reached the 80%
# level.
proc history::edge {log history vdd} {
    variable high_time
    variable spacing_tolerance
    variable slew_high
    if {[catch {spice::records $log edge {a_mid y_rise y_mid y_low peak}} records]} {
        fail "the $history run: [regsub {^spice: } $records {}]"
    }
    if {[llength $records] != 1} {
        fail "the $history run printed [llength $records] edge lines, not one"
    }
    set record [lindex $records 0]
    foreach key {a_mid y_rise y_mid y_low peak} {
        set $key [dict get $record $key]
    }
    if {$history eq "running" && abs($a_mid - $y_rise - 1e3 * $high_time) > $spacing_tolerance} {
        fail "in the running run A rose [format %.2f [expr {$a_mid - $y_rise}]] ps after Y, not [expr {1e3 * $high_time}] ps"
    }
    if {!($y_low > $y_mid)} {
        fail "the $history run has Y at 20% at $y_low ps, not after its 50% at $y_mid ps"
    }
    set slew ""
    if {[dict exists $record y_high]} {
        set y_high [dict get $record y_high]
        if {!($y_mid > $y_high)} {
            fail "the $history run has Y at 80% at $y_high ps, not before its 50% at $y_mid ps"
        }
        set slew [expr {($y_low - $y_high) * 1e-3}]
    } elseif {$peak > $slew_high * $vdd} {
        fail "the $history run has no 80% fall of Y, although Y reached $peak V"
    }
    return [dict create delay [expr {($y_mid - $a_mid) * 1e-3}] slew $slew peak $peak]
}

# Figures of one point and history, as name and value pairs, and its
# cell_fall and fall_transition ratios. A Liberty table describes a fall from
# the high rail, so a run where Y stayed under 90% of VDD is an error.
proc history::point_figures {tables history transition load edge vdd} {
    variable rail_share
    set name ${history}_[label $transition $load]
    set peak [dict get $edge peak]
    if {$peak < $rail_share * $vdd} {
        fail "Y of the run $name stood at $peak V before its fall, under [format %g [expr {100 * $rail_share}]]% of VDD"
    }
    set fall_table [table_value $tables cell_fall $transition $load]
    set slew_table [table_value $tables fall_transition $transition $load]
    set delay [dict get $edge delay]
    set slew [dict get $edge slew]
    set ratios [list [ratio $fall_table $delay] [ratio $slew_table $slew]]
    set figures [list ${name}_fall_ps [expr {1e3 * $delay}] ${name}_fall_table_ps [expr {1e3 * $fall_table}] \
        ${name}_fall_ratio [lindex $ratios 0] ${name}_slew_ps [expr {1e3 * $slew}] \
        ${name}_slew_table_ps [expr {1e3 * $slew_table}] ${name}_slew_ratio [lindex $ratios 1] ${name}_peak_v $peak]
    return [list $figures $ratios]
}

# MAIN

# Worst ratio of each history over its points, each point given as
# {history figures ratios}, then every point's figures
proc history::summary {points} {
    set ratios {settled {} running {}}
    set figures {}
    foreach point $points {
        lassign $point history point_figures point_ratios
        if {![dict exists $ratios $history]} {
            fail "unknown history $history"
        }
        dict lappend ratios $history {*}$point_ratios
        lappend figures {*}$point_figures
    }
    return [concat [list settled_worst [greatest [dict get $ratios settled]] \
        running_worst [greatest [dict get $ratios running]]] $figures]
}

proc history::main {arguments} {
    variable root
    variable transitions
    variable loads
    set path ""
    set point_transitions $transitions
    set point_loads $loads
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -liberty {set arguments [lassign $arguments path]}
            -transitions {set arguments [lassign $arguments point_transitions]}
            -loads {
                set arguments [lassign $arguments chosen]
                set point_loads [dict create settled $chosen running $chosen]
            }
            default {fail "unknown option $option"}
        }
    }
    if {[llength $arguments]} {
        fail "usage: tclsh benches/dcodly_history.tcl ?-liberty PATH? ?-transitions NS_LIST? ?-loads PF_LIST?"
    }
    foreach value [concat $point_transitions {*}[dict values $point_loads]] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "'$value' is not a transition in ns or a load in pF"
        }
    }
    set vdd [spice::signoff_environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER}]
    set corner $::env(SIGNOFF_CORNER)
    set folder $::env(SIGNOFF_DIR)
    if {$path eq ""} {
        set path [file join $root build lib vultar_$corner.lib]
    }

    # Every point is looked up before any run, so that an index without it
    # stops the bench at once
    set tables [tables $path]
    foreach history {settled running} {
        foreach transition $point_transitions {
            foreach load [dict get $point_loads $history] {
                foreach kind {cell_fall fall_transition} {
                    table_value $tables $kind $transition $load
                }
            }
        }
    }
    set nodes [nodes $::env(SIGNOFF_NETLIST)]

    # RUNS
    set runs {}
    foreach history {settled running} {
        foreach transition $point_transitions {
            foreach load [dict get $point_loads $history] {
                set text [${history}_deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $nodes $vdd $corner $transition $load]
                set run [spice::prepare [file join $folder ${history}_[label $transition $load]] $text]
                lappend runs [list $history $transition $load $run]
            }
        }
    }
    if {[catch {spice::run_all [lmap run $runs {lindex $run 3}] 1} logs]} {
        set lines [split $logs \n]
        set more [expr {[llength $lines] > 1 ? " (and [expr {[llength $lines] - 1}] more runs)" : ""}]
        fail "[regsub {^spice: } [lindex $lines 0] {}]$more"
    }

    # FIGURES
    set points {}
    foreach run $runs {
        lassign $run history transition load folder
        set edge [edge [dict get $logs $folder] $history $vdd]
        lappend points [list $history {*}[point_figures $tables $history $transition $load $edge $vdd]]
    }
    return [summary $points]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {history::main $argv} figures]} {
        puts stderr "dcodly_history: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
