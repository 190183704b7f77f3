namespace eval drive {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable generator doc/cells/drive.tcl
    variable cell vultar_binv_1
    variable least_load 0.01            ;# pF
    variable greatest_load 2.0
    variable load_count 8
    variable loads_per_run 4
    variable compare_corner typ_1p20V_25C
    variable compare_transition 0.05    ;# ns, 20% to 80%
    variable compare_loads {0.3 1.0}    ;# pF
    variable hand_load 1.0              ;# pF
    variable supply_table doc/cells/vultar_binv_1_supply.rst
    variable settled 0.1                ;# share of VDD, distance from the rail at the end of a hold
    variable agreement 0.25             ;# hand calculation against the simulated figure
    variable parallel 2
    variable plot_size 900,500
    variable plot_font Sans,10

    # Cells of the comparison: bench tag, input, output and whether it inverts
    variable compared {
        vultar_binv_1 {tag binv input A output Y inverting 1}
        sg13g2_buf_8 {tag buf8 input A output X inverting 0}
        sg13g2_buf_16 {tag buf16 input A output X inverting 0}
    }
    variable supply_headings {
        vultar_binv_1 "Peak VDD, VSS current (mA)"
        sg13g2_buf_8 "sg13g2_buf_8 peak VDD, VSS current (mA)"
        sg13g2_buf_16 "sg13g2_buf_16 peak VDD, VSS current (mA)"
    }
}

source [file join $drive::root char char.tcl]
source [file join $drive::root char cells.tcl]
source [file join $drive::root doc cells char_figures.tcl]
corners::load [file join $drive::root signoff vultar.limits.toml]

proc drive::fail {message} {
    error "drive: $message"
}

# Runs a script of another tool's procedures in the caller, its errors under our name
proc drive::guarded {script} {
    if {[catch {uplevel 1 $script} result]} {
        fail [regsub {^(char|char_figures): } $result {}]
    }
    return $result
}

proc drive::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# INPUTS

proc drive::loads {} {
    variable least_load
    variable greatest_load
    variable load_count
    return [guarded {char::geometric $least_load $greatest_load $load_count}]
}

# The fastest and the slowest input of the characteriser's grid
proc drive::transitions {} {
    set grid [char::transitions]
    return [list [lindex $grid 0] [lindex $grid end]]
}

proc drive::hold_rate {} {
    variable cell
    if {[dict exists $cells::library $cell hold_per_pf]} {
        return [dict get $cells::library $cell hold_per_pf]
    }
    return 5.0
}

# Collector node of each npn13G2 of the cell, by instance
proc drive::collectors {path} {
    variable cell
    set inside 0
    set found {}
    foreach line [guarded {char::spice_lines $path}] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -- [lindex $words 0] {
            .subckt {set inside [expr {[lindex $words 1] eq $cell}]}
            .ends {set inside 0}
            default {
                if {$inside && [string match x* [lindex $words 0]] && "npn13g2" in $words} {
                    dict set found [lindex $words 0] [lindex $words 1]
                }
            }
        }
    }
    return $found
}

# The probes name XQ1 and XQ2, so each must sit where Q1 and Q2 of the
# schematic do. A layout that swapped the names would swap the columns.
proc drive::check_bipolars {path} {
    variable cell
    set collectors [collectors $path]
    foreach {instance node role} {xq1 vdd "Q1 pulls Y up from VDD" xq2 y "Q2 pulls Y down"} {
        set name [string toupper $instance]
        if {![dict exists $collectors $instance]} {
            fail "$cell in $path has no npn13G2 named $name, which the collector probes need"
        }
        if {[dict get $collectors $instance] ne $node} {
            fail "$name of $cell in $path has its collector on [dict get $collectors $instance], but $role\
                (collector on [string toupper $node])"
        }
    }
}

# Width times height of a macro in a LEF, in um2
proc drive::area {path macro} {
    set inside 0
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {[^\s;]+} $line]
        if {[lindex $words 0] eq "MACRO"} {
            set inside [expr {[lindex $words 1] eq $macro}]
        } elseif {$inside && [lindex $words 0] eq "SIZE"} {
            lassign $words key width by height
            if {$by ne "BY" || ![string is double -strict $width] || ![string is double -strict $height]
                    || $width <= 0 || $height <= 0} {
                fail "$path: unreadable SIZE of $macro: [string trim $line]"
            }
            return [expr {$width * $height}]
        }
    }
    fail "$path has no SIZE of MACRO $macro"
}

# Peak VDD and VSS current of each compared cell at one corner, read from the
# table that doc/cells/figures.tcl writes from signoff sim of the supply bench
proc drive::supply_figures {path corner} {
    variable supply_headings
    set lines [split [read_text $path] \n]
    set first "[lindex $lines 0] [lindex $lines 1]"
    if {![regexp {^\.\. Generated by doc/cells/figures\.tcl from (signoff sim \S+ \S+)\s*\.\. at each corner, run on (\d{4}-\d\d-\d\d)\.} \
            $first all command day]} {
        fail "$path does not begin with the comment that doc/cells/figures.tcl writes"
    }
    set load ""
    set rows {}
    foreach line $lines {
        if {[regexp {^\.\. list-table:: .*\(bench benches/supply\.tcl, ([^ ]+) fF,} $line all load]} {
            continue
        }
        if {[regexp {^   \* - (.*)$} $line all text]} {
            lappend rows [list [string trim $text]]
        } elseif {[regexp {^     - (.*)$} $line all text] && [llength $rows]} {
            lset rows end [concat [lindex $rows end] [list [string trim $text]]]
        }
    }
    if {![string is double -strict $load]} {
        fail "$path: the caption gives no load of the supply bench"
    }
    set header [lindex $rows 0]
    set row [lsearch -inline -exact -index 0 [lrange $rows 1 end] $corner]
    if {$row eq ""} {
        fail "$path has no row of $corner"
    }
    set currents {}
    dict for {name heading} $supply_headings {
        set column [lsearch -exact $header $heading]
        if {$column < 0} {
            fail "$path has no column '$heading'"
        }
        set pair [split [lindex $row $column] ,]
        if {[llength $pair] != 2 || ![string is double -strict [string trim [lindex $pair 0]]]
                || ![string is double -strict [string trim [lindex $pair 1]]]} {
            fail "$path: unreadable '[lindex $row $column]' under '$heading' at $corner"
        }
        dict set currents $name [lmap value $pair {string trim $value}]
    }
    return [dict create currents $currents load $load run "$command of $day"]
}

# RUN RECORD

proc drive::shown {path} {
    return [char_figures::shown $path]
}

proc drive::netlist_name {path} {
    variable cell
    set shown [shown $path]
    if {[string match build/extracted/* $shown]} {
        return "extracted netlist $shown"
    }
    if {$shown eq "cells/$cell/$cell.spice"} {
        return "schematic netlist $shown"
    }
    return "netlist $shown"
}

# Short commit, and the sources of the run that differ from it
proc drive::commit {sources} {
    variable root
    if {[auto_execok git] eq "" || [catch {exec git -C $root rev-parse --short HEAD 2>@1} hash]} {
        fail "the captions name the commit, and git gives none for $root"
    }
    set inside {}
    foreach path $sources {
        set shown [shown $path]
        if {[file pathtype $shown] eq "relative"} {
            lappend inside $shown
        }
    }
    set changed {}
    if {[llength $inside]} {
        foreach line [split [exec git -C $root status --porcelain --untracked-files=all -- {*}$inside] \n] {
            if {$line ne ""} {
                lappend changed [lindex [string range $line 3 end] end]
            }
        }
    }
    if {[llength $changed] == 0} {
        return "commit $hash"
    }
    return "commit $hash with local changes to [join [lsort -unique $changed] {, }]"
}

# The make target, or the script run by hand, and the commit
proc drive::run_text {target sources} {
    variable generator
    return "[expr {$target eq "" ? "tclsh $generator" : "make $target"}] at [commit $sources]"
}

# DECKS

# The characteriser's input (char::timing_deck): A rises at the fastest
# transition of the grid to set the state, then falls at t1 and rises at t2
# at the transition under test, each hold long enough for the greatest load
proc drive::input_wave {vdd transition greatest per_pf} {
    set span [expr {$char::slew_high - $char::slew_low}]
    set ramp [expr {$transition / $span}]
    set first_ramp [expr {[lindex [char::transitions] 0] / $span}]
    set step [expr {$transition <= 0.03 ? 1 : ($transition <= 0.2 ? 2 : 5)}]
    set hold [char::on_step [char::hold_ns $ramp $greatest $per_pf] $step]
    set t0 [char::on_step 0.1 $step]
    set t1 [expr {$t0 + [char::on_step [char::hold_ns $first_ramp $greatest $per_pf] $step]}]
    set t2 [expr {$t1 + $hold}]
    set stop [expr {$t2 + $hold}]
    set pairs {}
    foreach {time level} [list 0 0 $t0 0 [expr {$t0 + $first_ramp}] $vdd $t1 $vdd [expr {$t1 + $ramp}] 0 \
            $t2 0 [expr {$t2 + $ramp}] $vdd] {
        lappend pairs "[char::number $time]n [char::number $level]"
    }
    return [dict create pwl "PWL([join $pairs])" t1 $t1 t2 $t2 stop $stop ramp $ramp hold $hold step $step]
}

# Bench nodes of a cell's ports
proc drive::nodes {name ports input output output_node} {
    set nodes {}
    foreach port $ports {
        switch -- [string toupper $port] \
            [string toupper $input] {lappend nodes a} \
            [string toupper $output] {lappend nodes $output_node} \
            VDD - VSS {lappend nodes [string tolower $port]} \
            default {fail "port $port of $name is neither $input, $output, VDD nor VSS"}
    }
    return $nodes
}

# Each compared cell with its bench nodes, as name {tag inverting nodes}
proc drive::compared_cells {netlist kit_netlist} {
    variable compared
    variable cell
    set cells {}
    dict for {name pins} $compared {
        set path [expr {$name eq $cell ? $netlist : $kit_netlist}]
        set ports [lindex [guarded {char::netlist $path $name}] 0]
        set tag [dict get $pins tag]
        dict set cells $name [dict create tag $tag inverting [dict get $pins inverting] \
            nodes [nodes $name $ports [dict get $pins input] [dict get $pins output] y_$tag]]
    }
    return $cells
}

# One deck with every compared cell on the same input source, each loaded
# alike, the loads in turn. A point line gives each cell's crossings of 20%,
# 50% and 80% on both edges, and its output at the end of both holds.
proc drive::compare_deck {corner netlist kit_netlist cells transition loads} {
    set vdd [corners::get $corner vdd]
    set wave [input_wave $vdd $transition [tcl::mathfunc::max {*}$loads] [hold_rate]]
    dict with wave {}
    set text "* [join [dict keys $cells] {, }] on one source, $transition ns input, $corner\n"
    append text [corners::models $corner [spice::kit]]
    append text ".include [file normalize $netlist]\n.include [file normalize $kit_netlist]\n"
    append text "VVDD vdd 0 [char::number $vdd]\nVVSS vss 0 0\nVIN a 0 $pwl\n"
    set saved {v(a)}
    dict for {name entry} $cells {
        set tag [dict get $entry tag]
        append text "X[string toupper $tag] [join [dict get $entry nodes]] $name\n"
        append text "CLOAD_[string toupper $tag] y_$tag 0 [char::number [lindex $loads 0]]p\n"
        lappend saved v(y_$tag)
    }
    append text ".save [join $saved]\n.option abstol=1.2e-9\n"
    append text ".control\nset num_threads=1\n"
    append text "foreach load [join [lmap load $loads {char::number [expr {$load * 1e-12}]}]]\n"
    dict for {name entry} $cells {
        append text "alter cload_[dict get $entry tag] = \$load\n"
    }
    append text "tran ${step}p [char::number [char::on_step [expr {$stop + 0.05}] $step]]n 0 ${step}p\n"
    set fields {load=$load}
    dict for {name entry} $cells {
        set tag [dict get $entry tag]
        foreach edge {1 2} from [list $t1 $t2] to [list $t2 $stop] {
            set rising [expr {($edge == 1) == [dict get $entry inverting]}]
            set word [expr {$rising ? "RISE" : "FALL"}]
            foreach {measure share} [list mid 0.5 low $char::slew_low high $char::slew_high] {
                set name ${tag}_$measure$edge
                append text "meas tran $name WHEN v(y_$tag)=[char::number [expr {$share * $vdd}]] $word=LAST\
                    FROM=[char::number $from]n TO=[char::number $to]n\n"
                lappend fields "$name=\$&$name"
            }
            set name ${tag}_end$edge
            append text "meas tran $name FIND v(y_$tag) AT=[char::number [expr {$to - 0.01}]]n\n"
            lappend fields "$name=\$&$name"
        }
    }
    append text "echo \"point [join $fields]\"\nend\n.endc\n.end\n"
    return [list $text $wave]
}

# Current that sg13g2_buf_8 sinks with A low and X held at VDD/2, the drive
# of the hand calculation
proc drive::hand_deck {corner kit_netlist} {
    set vdd [corners::get $corner vdd]
    set ports [lindex [guarded {char::netlist $kit_netlist sg13g2_buf_8}] 0]
    set text "* sg13g2_buf_8 sinking into X at VDD/2, $corner\n"
    append text [corners::models $corner [spice::kit]]
    append text ".include [file normalize $kit_netlist]\n"
    append text "VVDD vdd 0 [char::number $vdd]\nVVSS vss 0 0\nVA a 0 0\nVHALF y 0 [char::number [expr {$vdd / 2.0}]]\n"
    append text "XBUF8 [join [nodes sg13g2_buf_8 $ports A X y]] sg13g2_buf_8\n"
    append text ".control\nset num_threads=1\nop\nlet sunk = -i(vhalf)\necho \"hand current=\$&sunk\"\n.endc\n.end\n"
    return $text
}

# RESULTS

proc drive::greatest {values} {
    set best ""
    foreach value $values {
        if {$best eq "" || $value > $best} {
            set best $value
        }
    }
    return $best
}

proc drive::over {current} {
    return [expr {$current > $char::npn_rating_ma}]
}

# Peak collector current of Q1 and Q2 at each load, in mA, from the points of
# every input transition: the greatest over the transitions and both edges
proc drive::peaks {runs loads} {
    set peaks {}
    for {set index 0} {$index < [llength $loads]} {incr index} {
        set entry {}
        foreach instance {xq1 xq2} {
            set values {}
            foreach points $runs {
                foreach edge {edge1 edge2} {
                    lappend values [dict get [lindex $points $index] $edge collector $instance]
                }
            }
            dict set entry $instance [greatest $values]
        }
        lappend peaks $entry
    }
    return $peaks
}

# Rise and fall delay and transition of each compared cell at each load, in ns
proc drive::compare_figures {log cells loads wave vdd} {
    variable settled
    set needed {load}
    dict for {name entry} $cells {
        foreach edge {1 2} {
            foreach measure {mid low high end} {
                lappend needed [dict get $entry tag]_$measure$edge
            }
        }
    }
    set records [spice::records $log point $needed]
    if {[llength $records] != [llength $loads]} {
        fail "the comparison printed [llength $records] results for [llength $loads] loads"
    }
    set figures {}
    foreach record $records load $loads {
        if {abs([dict get $record load] * 1e12 - $load) > 1e-6 * $load} {
            fail "the comparison gave load [dict get $record load] where $load pF was asked"
        }
        dict for {name entry} $cells {
            set tag [dict get $entry tag]
            foreach edge {1 2} begin [list [dict get $wave t1] [dict get $wave t2]] {
                set rising [expr {($edge == 1) == [dict get $entry inverting]}]
                set side [expr {$rising ? "rise" : "fall"}]
                set level [dict get $record ${tag}_end$edge]
                if {abs($level - ($rising ? $vdd : 0.0)) > $settled * $vdd} {
                    fail "$name did not settle after its output's $side at $load pF ([format %.3f $level] V)"
                }
                set middle [expr {($begin + [dict get $wave ramp] / 2.0) * 1e-9}]
                dict set figures $name $load ${side}_delay [expr {([dict get $record ${tag}_mid$edge] - $middle) * 1e9}]
                dict set figures $name $load ${side}_transition \
                    [expr {abs([dict get $record ${tag}_high$edge] - [dict get $record ${tag}_low$edge]) * 1e9}]
            }
        }
    }
    return $figures
}

proc drive::hand_current {log} {
    set records [spice::records $log hand current]
    if {[llength $records] != 1} {
        fail "the DC run of sg13g2_buf_8 printed [llength $records] currents, not 1"
    }
    set current [dict get [lindex $records 0] current]
    if {$current <= 0} {
        fail "sg13g2_buf_8 sank no current into X at VDD/2 ([format %.3g $current] A)"
    }
    return $current
}

# The load discharged through that current: VDD to VDD/2 for the fall delay,
# 80% to 20% of VDD for the fall transition. Returns each hand figure with its
# share off the simulated one.
proc drive::hand_check {delay transition load vdd current} {
    variable agreement
    set charge_time [expr {$load * 1e-12 * $vdd / $current * 1e9}]
    set check {}
    foreach figure {delay transition} simulated [list $delay $transition] \
            swing [list 0.5 [expr {$char::slew_high - $char::slew_low}]] {
        set hand [expr {$swing * $charge_time}]
        set share [expr {($simulated - $hand) / $hand}]
        dict set check $figure [dict create simulated $simulated hand $hand share $share \
            agrees [expr {abs($share) <= $agreement}]]
    }
    return $check
}

proc drive::check_text {check load current} {
    set delay [dict get $check delay]
    set transition [dict get $check transition]
    return [format "The fall delay of sg13g2_buf_8 at %g pF is %.4f ns, and C x VDD/2 / I gives %.4f ns (%+.0f%%)\
        with I = %.3f mA, the current it sinks at VDD/2 in a DC run. Its fall transition is %.4f ns against\
        C x 0.6 VDD / I = %.4f ns (%+.0f%%)." $load [dict get $delay simulated] [dict get $delay hand] \
        [expr {100 * [dict get $delay share]}] [expr {$current * 1e3}] [dict get $transition simulated] \
        [dict get $transition hand] [expr {100 * [dict get $transition share]}]]
}

# TABLES AND PLOT

proc drive::list_table {caption rows} {
    set text ".. list-table:: $caption\n   :header-rows: 1\n\n"
    foreach row $rows {
        append text "   * - [lindex $row 0]\n"
        foreach value [lrange $row 1 end] {
            append text "     - $value\n"
        }
    }
    return $text
}

proc drive::current_text {current} {
    set text [format %.3f $current]
    if {[over $current]} {
        append text " (over)"
    }
    return $text
}

proc drive::collector_table {peaks loads run netlist_name} {
    variable generator
    variable cell
    set header {"Load (pF)"}
    foreach corner [corners::names] {
        lappend header "Q1 at $corner (mA)" "Q2 at $corner (mA)"
    }
    set rows [list $header]
    set index 0
    foreach load $loads {
        set row [list [format %.4g $load]]
        foreach corner [corners::names] {
            set entry [lindex [dict get $peaks $corner] $index]
            lappend row [current_text [dict get $entry xq1]] [current_text [dict get $entry xq2]]
        }
        lappend rows $row
        incr index
    }
    lassign [transitions] fastest slowest
    set text ".. Generated by $generator. Do not edit.\n\n"
    append text [list_table "Peak collector current of Q1 and Q2 of $cell against load, the greater of the\
        $fastest ns and $slowest ns inputs over both output edges, marked (over) above the\
        [format %g $char::npn_rating_ma] mA rating ($run, $netlist_name)" $rows]
    return $text
}

proc drive::drive_table {figures areas supply run netlist_name lef check_text} {
    variable generator
    variable compare_loads
    variable compare_corner
    variable compare_transition
    variable compared
    variable supply_table
    set header {Cell "Area (um2)"}
    foreach load $compare_loads {
        set shown [expr {$load < 1 ? "[format %g [expr {$load * 1e3}]] fF" : "[format %g $load] pF"}]
        lappend header "Rise, fall delay at $shown (ns)" "Rise, fall transition at $shown (ns)"
    }
    lappend header "Peak VDD, VSS current at [dict get $supply load] fF (mA)"
    set rows [list $header]
    foreach name [dict keys $compared] {
        set row [list $name [format %.2f [dict get $areas $name]]]
        foreach load $compare_loads {
            set entry [dict get $figures $name $load]
            lappend row [format "%.4f, %.4f" [dict get $entry rise_delay] [dict get $entry fall_delay]] \
                [format "%.4f, %.4f" [dict get $entry rise_transition] [dict get $entry fall_transition]]
        }
        lappend row [join [dict get $supply currents $name] {, }]
        lappend rows $row
    }
    set text ".. Generated by $generator. Do not edit.\n\n"
    set names [dict keys $compared]
    append text [list_table "Delay (50% to 50%) and output transition (20% to 80%) of [join [lrange $names 0 end-1] {, }]\
        and [lindex $names end]\
        driven by one source with [format %g $compare_transition] ns input transition and loaded alike,\
        $compare_corner ($run, $netlist_name). Areas from $lef and the kit's LEF. Peak supply\
        currents from $supply_table ([dict get $supply run], benches/supply.tcl at\
        [dict get $supply load] fF with 10 ohm leads, worst input transition of the grid)" $rows]
    append text "\n$check_text\n"
    return $text
}

proc drive::plot_script {peaks loads folder png title} {
    variable plot_size
    variable plot_font
    set curves {}
    set colour 0
    foreach corner [corners::names] {
        incr colour
        set data [file join $folder $corner.dat]
        set handle [open $data w]
        foreach load $loads entry [dict get $peaks $corner] {
            puts $handle "$load [dict get $entry xq1] [dict get $entry xq2]"
        }
        close $handle
        foreach column {2 3} dash {1 2} point {7 5} device {Q1 Q2} {
            lappend curves "[char_figures::quoted $data] using 1:$column with linespoints linetype $colour\
                dashtype $dash pointtype $point title '$device, $corner'"
        }
    }
    set rating [format %g $char::npn_rating_ma]
    lappend curves "$rating with lines linecolor rgb 'black' linewidth 2 dashtype 3 title '$rating mA rating'"
    set text "set terminal pngcairo noenhanced size $plot_size font '$plot_font'\n"
    append text "set logscale x\nset format x '%g'\nset grid\nset key outside right top\n"
    append text "set xrange \[[lindex $loads 0]:[lindex $loads end]\]\nset yrange \[0:[expr {$rating + 1}]\]\n"
    append text "set xlabel 'Load (pF)'\nset ylabel 'Peak collector current (mA)'\nset title '$title'\n"
    append text "set output [char_figures::quoted $png]\n"
    append text "plot [join $curves ", \\\n     "]\nunset output\n"
    return $text
}

# MAIN

proc drive::main {arguments} {
    variable root
    variable cell
    variable generator
    variable compared
    variable compare_corner
    variable compare_transition
    variable compare_loads
    variable hand_load
    variable agreement
    variable loads_per_run
    variable parallel
    variable supply_table
    set target ""
    set lef ""
    set supply_path [file join $root $supply_table]
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -target {set target $value}
            -lef {set lef $value}
            -supply {set supply_path $value}
            default {fail "unknown option $option"}
        }
    }
    if {[llength $arguments] != 2} {
        fail "usage: tclsh doc/cells/drive.tcl ?-target MAKE_TARGET? ?-lef LEF? ?-supply SUPPLY_RST? NETLIST OUT_FOLDER"
    }
    lassign $arguments netlist out
    set netlist [file normalize $netlist]
    read_text $netlist
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    set kit [guarded {spice::kit}]
    set kit_netlist [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set kit_lef [file join $kit libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    set name [netlist_name $netlist]
    if {$lef eq ""} {
        set lef [file join $root [expr {[string match extracted* $name] ? "build/lef/vultar.lef" : "lef/vultar.lef"}]]
    }

    # INPUTS AND RUN RECORD
    set setups {}
    foreach corner [corners::names] {
        set setup [guarded {char::setup $cell $netlist A Y $corner [hold_rate]}]
        dict set setups $corner [char::arc_setup $setup Y negative_unate]
    }
    check_bipolars $netlist
    set cells [compared_cells $netlist $kit_netlist]
    set areas {}
    foreach compared_cell [dict keys $compared] {
        dict set areas $compared_cell [area [expr {$compared_cell eq $cell ? $lef : $kit_lef}] $compared_cell]
    }
    set supply [supply_figures $supply_path $compare_corner]
    set sources [list [file join $root $generator] $netlist $lef $supply_path [file join $root signoff vultar.limits.toml]]
    foreach file {char.tcl spice.tcl corners.tcl cells.tcl} {
        lappend sources [file join $root char $file]
    }
    if {[string match extracted* $name]} {
        lappend sources [file join $root cells $cell] [file join $root layout] [file join $root tech]
    }
    set run [run_text $target $sources]

    # RUNS
    # The fastest input's runs take longest, so they go first
    set folder [file join $root build drive]
    file delete -force $folder
    file mkdir $folder
    set loads [loads]
    set runs {}
    set windows {}
    foreach transition [transitions] {
        foreach corner [corners::names] {
            for {set first 0} {$first < [llength $loads]} {incr first $loads_per_run} {
                set part [lrange $loads $first [expr {$first + $loads_per_run - 1}]]
                set run_name collector_[corners::short $corner]_${transition}_$first
                lassign [char::timing_deck [dict get $setups $corner] A {} $transition $part] text window
                lappend runs [list $run_name $text]
                dict set windows $run_name [list $corner $transition $part $window]
            }
        }
    }
    lassign [compare_deck $compare_corner $netlist $kit_netlist $cells $compare_transition $compare_loads] text wave
    lappend runs [list compare $text] [list hand [hand_deck $compare_corner $kit_netlist]]
    set folders [lmap entry $runs {spice::prepare [file join $folder runs [lindex $entry 0]] [lindex $entry 1]}]
    set logs [guarded {spice::run_all $folders $parallel}]

    # FIGURES
    set points {}
    dict for {run_name entry} $windows {
        lassign $entry corner transition part window
        set run_folder [file join $folder runs $run_name]
        if {[catch {char::batch_points [dict get $logs $run_folder] [dict get $setups $corner] $part $window} found]} {
            fail "[regsub {^char: } $found {}] (see $run_folder/run.log)"
        }
        set earlier [expr {[dict exists $points $corner $transition] ? [dict get $points $corner $transition] : {}}]
        dict set points $corner $transition [concat $earlier $found]
    }
    set peaks {}
    foreach corner [corners::names] {
        set by_transition [dict get $points $corner]
        dict set peaks $corner [peaks [lmap {transition found} $by_transition {set found}] $loads]
    }
    set vdd [corners::get $compare_corner vdd]
    set figures [compare_figures [dict get $logs [file join $folder runs compare]] $cells $compare_loads $wave $vdd]
    set current [hand_current [dict get $logs [file join $folder runs hand]]]
    set buffer [dict get $figures sg13g2_buf_8 $hand_load]
    set check [hand_check [dict get $buffer fall_delay] [dict get $buffer fall_transition] $hand_load $vdd $current]
    set check_text [check_text $check $hand_load $current]
    foreach figure {delay transition} {
        if {![dict get $check $figure agrees]} {
            fail "the hand calculation disagrees by more than [format %.0f [expr {100 * $agreement}]]%: $check_text"
        }
    }

    # OUTPUTS
    # Written in the scratch folder, then moved into OUT all together
    set collector_rst [collector_table $peaks $loads $run $name]
    set drive_rst [drive_table $figures $areas $supply $run $name [shown $lef] $check_text]
    set names [list ${cell}_collector.rst ${cell}_collector.png ${cell}_drive.rst]
    lassign [lmap file $names {file join $folder $file}] collector_path png_path drive_path
    foreach path [list $collector_path $drive_path] text [list $collector_rst $drive_rst] {
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }
    lassign [transitions] fastest slowest
    set script [file join $folder plot.gp]
    set handle [open $script w]
    puts -nonewline $handle [plot_script $peaks $loads $folder $png_path \
        "Peak collector current of $cell, the greater of $fastest ns and $slowest ns inputs, both edges"]
    close $handle
    guarded {char_figures::run_gnuplot $script}
    guarded {char_figures::finish_png $png_path "Generated by $generator with gnuplot from $run on the $name. Do not edit."}

    guarded {char_figures::publish $folder $names $out}
    return [list $collector_rst $drive_rst]
}

if {[info exists argv0] && [file tail $argv0] eq "drive.tcl"} {
    set started [clock milliseconds]
    if {[catch {drive::main $argv} result]} {
        puts stderr $result
        exit 1
    }
    foreach text $result {
        puts $text
    }
    puts [format "drive: %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
}
