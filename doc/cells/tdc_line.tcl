namespace eval tdc_line {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable generator doc/cells/tdc_line.tcl
    variable deck benches/tdc_line.sp
    variable edges_deck benches/tdc_edges.sp
    variable cell vultar_tdcdly_1
    variable sampler sg13g2_dfrbp_1
    variable check_corner typ_1p20V_25C
    variable agreement 0.02             ;# delay per stage against benches/tdc_edges.sp
    variable settled 0.1                ;# share of VDD, distance from the rail at the end of a hold
    variable parallel 2
    variable rst_name vultar_tdcdly_1_line.rst
    variable csv_name tdc_line.csv

    # Lines compared: the cells of one stage in order, with the input and
    # output pin that every one of them has
    variable lines {
        tdcdly {label vultar_tdcdly_1 cells {vultar_tdcdly_1} input A output Y}
        buf {label sg13g2_buf_1 cells {sg13g2_buf_1} input A output X}
        inv_pair {label "two sg13g2_inv_1" cells {sg13g2_inv_1 sg13g2_inv_1} input A output Y}
    }
}

source [file join $tdc_line::root char liberty.tcl]
source [file join $tdc_line::root doc cells char_figures.tcl]
corners::load [file join $tdc_line::root signoff vultar.limits.toml]

proc tdc_line::fail {message} {
    error "tdc_line: $message"
}

proc tdc_line::guarded {script} {
    if {[catch {uplevel 1 $script} result]} {
        fail [regsub {^(char|char_figures|liberty|spice|corners): } $result {}]
    }
    return $result
}

proc tdc_line::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc tdc_line::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# RUN RECORD

# Short commit, and the sources of the run that differ from it
proc tdc_line::commit {sources} {
    variable root
    if {[auto_execok git] eq "" || [catch {exec git -C $root rev-parse --short HEAD 2>@1} hash]} {
        fail "the fragment names the commit, and git gives none for $root"
    }
    set inside {}
    foreach path $sources {
        set shown [char_figures::shown $path]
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

proc tdc_line::run_text {target sources} {
    variable generator
    return "[expr {$target eq "" ? "tclsh $generator" : "make $target"}] at [commit $sources]"
}

# STAGES AND DECKS

# Area of one stage in um2, from the SIZE of each of its cells
proc tdc_line::stage_area {cells lefs} {
    set area 0.0
    foreach name $cells {
        set found 0
        foreach lef $lefs {
            set sizes [guarded {liberty::lef_sizes $lef}]
            if {[dict exists $sizes $name]} {
                lassign [dict get $sizes $name] width height
                set area [expr {$area + $width * $height}]
                set found 1
                break
            }
        }
        if {!$found} {
            fail "no SIZE of MACRO $name in [join $lefs { or }]"
        }
    }
    return $area
}

# The subcircuit tdc_stage that the line deck instantiates: the cells of one
# stage in series, each reached by its ports from its netlist
proc tdc_line::stage_text {entry netlists} {
    set names [dict get $entry cells]
    set input [dict get $entry input]
    set output [dict get $entry output]
    set text ".subckt tdc_stage a y vdd vss\n"
    set count [llength $names]
    for {set index 0} {$index < $count} {incr index} {
        set name [lindex $names $index]
        set from [expr {$index == 0 ? "a" : "m$index"}]
        set to [expr {$index == $count - 1 ? "y" : "m[expr {$index + 1}]"}]
        set ports [lindex [guarded {char::netlist [dict get $netlists $name] $name}] 0]
        set nodes {}
        foreach port $ports {
            switch -- [string toupper $port] \
                [string toupper $input] {lappend nodes $from} \
                [string toupper $output] {lappend nodes $to} \
                VDD - VSS {lappend nodes [string tolower $port]} \
                default {fail "port $port of $name is neither $input, $output, VDD nor VSS"}
        }
        foreach node [list $from $to vdd vss] {
            if {$node ni $nodes} {
                fail "$name in [dict get $netlists $name] lacks the port for $node of the stage"
            }
        }
        append text "X[expr {$index + 1}] [join $nodes] $name\n"
    }
    append text ".ends tdc_stage\n"
    return $text
}

proc tdc_line::head {title corner includes} {
    set text "* $title\n"
    append text [corners::models $corner [spice::kit]]
    append text ".param vdd=[char::number [corners::get $corner vdd]]\n"
    foreach path [lsort -unique $includes] {
        append text ".include [file normalize $path]\n"
    }
    return $text
}

proc tdc_line::line_deck {entry corner netlists} {
    variable root
    variable deck
    variable sampler
    set includes [lmap name [concat [dict get $entry cells] [list $sampler]] {dict get $netlists $name}]
    set text [head "line of [dict get $entry label], $corner" $corner $includes]
    append text [stage_text $entry $netlists]
    append text ".include [file join $root $deck]\n.end\n"
    return $text
}

proc tdc_line::edges_deck {corner netlists} {
    variable root
    variable edges_deck
    variable cell
    variable sampler
    set text [head "$edges_deck on the netlists of the line, $corner" $corner \
        [list [dict get $netlists $cell] [dict get $netlists $sampler]]]
    append text ".include [file join $root $edges_deck]\n.end\n"
    return $text
}

proc tdc_line::prepare {folder text} {
    guarded {spice::prepare $folder $text}
    set handle [open [file join $folder .spiceinit] a]
    puts $handle "set num_threads=1"
    close $handle
    return $folder
}

# RESULTS
# The deck prints "line stages= first= last=", the stages fed through the
# leads and the two nodes that the delay is timed between, then one record
# for each edge of the input: "edge index= first= last= ivdd= ivss= charge=
# end=", the times of the two nodes at half VDD, the peak currents and the
# charge from VDD over the whole edge, and the last node at the hold's end.

proc tdc_line::greater {first second} {
    return [expr {$first >= $second ? $first : $second}]
}

proc tdc_line::records {log} {
    set lines [guarded {spice::records $log line {stages first last}}]
    if {[llength $lines] != 1} {
        fail "the run printed [llength $lines] line records, not 1"
    }
    set edges [guarded {spice::records $log edge {index first last ivdd ivss charge end}}]
    if {[llength $edges] != 2 || [dict get [lindex $edges 0] index] != 1 || [dict get [lindex $edges 1] index] != 2} {
        fail "the run printed [llength $edges] edge records, not edges 1 and 2"
    }
    return [list [lindex $lines 0] {*}$edges]
}

# Figures of one line from its records: delay per stage (ps), their
# difference as a share of the mean (%), peak currents (mA) and charge from
# VDD per stage (fC), the line's nodes rising on edge 1 and falling on edge 2
proc tdc_line::figures {name line rise fall vdd} {
    variable settled
    dict with line {}
    if {$stages != round($stages) || $stages < 1 || $first != round($first) || $last != round($last) || $last <= $first} {
        fail "$name: the line record gives stages $stages between nodes $first and $last"
    }
    set span [expr {$last - $first}]
    if {abs([dict get $rise end] - $vdd) > $settled * $vdd} {
        fail "$name: the last node stood at [format %.3f [dict get $rise end]] V at the end of the rise, not settled at VDD"
    }
    if {abs([dict get $fall end]) > $settled * $vdd} {
        fail "$name: the last node stood at [format %.3f [dict get $fall end]] V at the end of the fall, not settled at VSS"
    }
    set figures [dict create]
    foreach side {rise fall} record [list $rise $fall] {
        set delay [expr {1e12 * ([dict get $record last] - [dict get $record first]) / $span}]
        if {$delay <= 0} {
            fail "$name: the $side reached node $last before node $first"
        }
        dict set figures delay_${side}_ps $delay
        dict set figures charge_${side}_fc [expr {1e15 * [dict get $record charge] / $stages}]
    }
    set rise_delay [dict get $figures delay_rise_ps]
    set fall_delay [dict get $figures delay_fall_ps]
    dict set figures match_pct [expr {200.0 * abs($rise_delay - $fall_delay) / ($rise_delay + $fall_delay)}]
    dict set figures ipeak_vdd_ma [expr {1e3 * [greater [dict get $rise ivdd] [dict get $fall ivdd]]}]
    dict set figures ipeak_vss_ma [expr {1e3 * [greater [dict get $rise ivss] [dict get $fall ivss]]}]
    dict set figures stages [expr {int($stages)}]
    return $figures
}

# A figure printed once as "name = value" by .meas
proc tdc_line::measure {log name} {
    set found [regexp -all -inline -line -nocase "^\\s*$name\\s*=\\s*(\\S+)" $log]
    if {[llength $found] != 2} {
        fail "$name is printed [expr {[llength $found] / 2}] times in the run of benches/tdc_edges.sp, not once"
    }
    set value [lindex $found 1]
    if {![regexp $spice::number_pattern $value]} {
        fail "unreadable $name = $value in the run of benches/tdc_edges.sp"
    }
    return $value
}

# The line's delay per stage against the bench's, edge by edge
proc tdc_line::check {line_figures log} {
    variable agreement
    set check {}
    foreach side {rise fall} {
        set bench [measure $log ${side}_ps]
        set line [dict get $line_figures delay_${side}_ps]
        set share [expr {($line - $bench) / $bench}]
        dict set check $side [dict create line $line bench $bench share $share agrees [expr {abs($share) <= $agreement}]]
    }
    return $check
}

proc tdc_line::check_text {check corner} {
    variable cell
    variable edges_deck
    set rise [dict get $check rise]
    set fall [dict get $check fall]
    return [format "At %s the line of %s gives %.2f ps rise and %.2f ps fall per stage, and %s on the same\
        netlists gives %.2f ps and %.2f ps for one element (%+.1f%%, %+.1f%%)." $corner $cell \
        [dict get $rise line] [dict get $fall line] $edges_deck [dict get $rise bench] [dict get $fall bench] \
        [expr {100 * [dict get $rise share]}] [expr {100 * [dict get $fall share]}]]
}

# OUTPUTS

proc tdc_line::rst_text {results areas corners run sources_text check_text} {
    variable generator
    variable lines
    variable check_corner
    set stages [dict get $results $check_corner tdcdly stages]
    set text ".. Generated by $generator from $run. Do not edit.\n\n"
    append text ".. list-table:: Lines of $stages stages, each loaded by the next and by the D input of a sg13g2_dfrbp_1,\
        10 ohm in each supply lead ($run, $sources_text)\n"
    append text "   :header-rows: 1\n\n"
    append text "   * - Corner\n     - Stage\n     - Area (um2)\n     - Delay per stage, rise, fall (ps)\n"
    append text "     - Rise and fall difference (%)\n     - Peak VDD, VSS current (mA)\n"
    append text "     - Charge from VDD per stage, rise, fall (fC)\n"
    foreach corner $corners {
        dict for {tag entry} $lines {
            set values [dict get $results $corner $tag]
            append text "   * - $corner\n     - [dict get $entry label]\n"
            append text [format "     - %.2f\n" [dict get $areas $tag]]
            append text [format "     - %.2f, %.2f\n" [dict get $values delay_rise_ps] [dict get $values delay_fall_ps]]
            append text [format "     - %.2f\n" [dict get $values match_pct]]
            append text [format "     - %.3f, %.3f\n" [dict get $values ipeak_vdd_ma] [dict get $values ipeak_vss_ma]]
            append text [format "     - %.2f, %.2f\n" [dict get $values charge_rise_fc] [dict get $values charge_fall_fc]]
        }
    }
    append text "\n$check_text\n"
    return $text
}

proc tdc_line::csv_text {results areas corners run} {
    variable generator
    variable lines
    set text "# Generated by $generator from $run. Do not edit.\n"
    append text "corner,line,stage_cells,area_um2,delay_rise_ps,delay_fall_ps,match_pct,ipeak_vdd_ma,ipeak_vss_ma,charge_rise_fc,charge_fall_fc\n"
    foreach corner $corners {
        dict for {tag entry} $lines {
            set values [dict get $results $corner $tag]
            set row [list $corner $tag [join [dict get $entry cells] " "] [format %.4g [dict get $areas $tag]]]
            foreach name {delay_rise_ps delay_fall_ps match_pct ipeak_vdd_ma ipeak_vss_ma charge_rise_fc charge_fall_fc} {
                lappend row [format %.5g [dict get $values $name]]
            }
            append text "[join $row ,]\n"
        }
    }
    return $text
}

# Each file is copied beside its place, and all are renamed once every copy is made
proc tdc_line::publish {pairs} {
    set parts {}
    if {[catch {
        foreach {from to} $pairs {
            file mkdir [file dirname $to]
            lappend parts $to.part
            file copy -force $from $to.part
        }
        foreach {from to} $pairs {
            file rename -force $to.part $to
        }
    } message]} {
        file delete -force {*}$parts
        fail "could not write the outputs: $message"
    }
}

# MAIN

proc tdc_line::main {arguments} {
    variable root
    variable generator
    variable cell
    variable sampler
    variable lines
    variable check_corner
    variable agreement
    variable parallel
    variable rst_name
    variable csv_name
    variable deck
    variable edges_deck
    set target ""
    set lef ""
    set folder [file join $root build tdc_line]
    set corners [corners::names]
    set kit [guarded {spice::kit}]
    set default_netlist [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set kit_netlist $default_netlist
    set kit_lef [file join $kit libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -target {set target $value}
            -lef {set lef $value}
            -corners {set corners $value}
            -kit-netlist {set kit_netlist $value}
            -scratch {set folder $value}
            default {fail "unknown option $option"}
        }
    }
    if {[llength $arguments] != 3} {
        fail "usage: tclsh $generator ?-target MAKE_TARGET? ?-lef LEF? ?-corners CORNERS? ?-kit-netlist NETLIST?\
            ?-scratch FOLDER? NETLIST DOC_FOLDER REPORT_FOLDER"
    }
    lassign $arguments netlist doc_folder report_folder
    set netlist [file normalize $netlist]
    read_text $netlist
    read_text $kit_netlist
    if {$check_corner ni $corners} {
        fail "the corners must hold $check_corner, where the line is checked against $edges_deck"
    }
    foreach corner $corners {
        guarded {corners::get $corner vdd}
    }
    if {$lef eq ""} {
        set lef [file join $root [expr {[string match */build/extracted/* $netlist] ? "build/lef/vultar.lef" : "lef/vultar.lef"}]]
    }

    # INPUTS AND RUN RECORD
    set netlists [dict create $sampler $kit_netlist]
    set areas {}
    dict for {tag entry} $lines {
        foreach name [dict get $entry cells] {
            dict set netlists $name [expr {$name eq $cell ? $netlist : $kit_netlist}]
        }
        dict set areas $tag [stage_area [dict get $entry cells] [list $lef $kit_lef]]
    }
    set sources [list [file join $root $generator] [file join $root $deck] [file join $root $edges_deck] $netlist $lef \
        [file join $root signoff vultar.limits.toml] [file join $root cells $cell] [file join $root layout] [file join $root tech]]
    set run [run_text $target $sources]
    set others [expr {$kit_netlist eq $default_netlist ? "the kit's netlists" : [char_figures::shown $kit_netlist]}]
    set sources_text "$cell from [char_figures::shown $netlist], the other cells from $others,\
        areas from [char_figures::shown $lef] and the kit's LEF"

    # RUNS
    file delete -force $folder
    set folders {}
    foreach corner $corners {
        dict for {tag entry} $lines {
            set path [file join $folder [corners::short $corner]_$tag]
            dict set folders $corner $tag [prepare $path [line_deck $entry $corner $netlists]]
        }
    }
    set edges_folder [prepare [file join $folder edges] [edges_deck $check_corner $netlists]]
    set every [concat [lmap {corner by_tag} $folders {dict values $by_tag}] [list $edges_folder]]
    set logs [guarded {spice::run_all [concat {*}$every] $parallel}]

    # FIGURES
    set results {}
    foreach corner $corners {
        set vdd [corners::get $corner vdd]
        dict for {tag entry} $lines {
            set path [dict get $folders $corner $tag]
            if {[catch {records [dict get $logs $path]} found]} {
                fail "[regsub {^tdc_line: } $found {}] (see $path/run.log)"
            }
            dict set results $corner $tag [figures "[dict get $entry label] at $corner" {*}$found $vdd]
        }
    }
    set check [check [dict get $results $check_corner tdcdly] [dict get $logs $edges_folder]]
    set check_text [check_text $check $check_corner]
    foreach side {rise fall} {
        if {![dict get $check $side agrees]} {
            fail "the delays disagree by more than [format %g [expr {100 * $agreement}]]%: $check_text"
        }
    }

    # OUTPUTS
    set rst [rst_text $results $areas $corners $run $sources_text $check_text]
    set csv [csv_text $results $areas $corners $run]
    write_text [file join $folder $rst_name] $rst
    write_text [file join $folder $csv_name] $csv
    publish [list [file join $folder $rst_name] [file join $doc_folder $rst_name] \
        [file join $folder $csv_name] [file join $report_folder $csv_name]]
    return $rst
}

if {[info exists argv0] && [file tail $argv0] eq "tdc_line.tcl"} {
    set started [clock milliseconds]
    if {[catch {tdc_line::main $argv} result]} {
        puts stderr $result
        exit 1
    }
    puts $result
    puts [format "tdc_line: %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
}
