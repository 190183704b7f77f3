namespace eval window {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell vultar_pfd_1
    variable model [file join $root cells vultar_pfd_1 vultar_pfd_1.v]
    variable load 0.3                   ;# pF on UP and on DN, the cell's max_capacitance
    variable ramp 0.03                  ;# ns, 0 to 100%, of the ideal sources
    variable step 3                     ;# ps, largest time step, as in pfd_dead_zone.sp

    # Times at the sources' 50% points, in ns. A pair's reset takes about
    # 3 ns at the slow corner, so the sequence starts that long after the
    # clearing pair, and no run ends sooner after its own pair.
    variable clear 0.2
    variable reset 3.4
    variable pair_width 0.3             ;# REF and FB high after the pair
    variable ref_width 1.0              ;# REF high before FB in the fb sequence
    variable fb_delay 2.0               ;# FB's rise after REF's in the fb sequence
    variable fb_width 0.3
    variable tail 1.5                   ;# from the last edge to the end of a run
    variable lead 0.1                   ;# a state is sampled this long before the edge that follows it

    variable sequences {pair fb}
    variable fixed {pair {0.6} fb {0.3 0.8 1.5 2.5}}
    variable bracket {0.4 4.5}
    variable resolution 0.02
    variable parallel 2                 ;# ngspice runs at once, one for each sequence
}

source [file join $window::root char liberty_read.tcl]
source [file join $window::root char char.tcl]

proc window::fail {message} {
    error $message
}

proc window::number {value} {
    return [format %.6g $value]
}

# Gaps are kept as text in ns to the picosecond, so that a gap tried twice is
# one trial
proc window::gap {value} {
    if {![string is double -strict $value] || $value <= 0} {
        fail "'$value' is not a gap in ns"
    }
    return [format %.3f $value]
}

proc window::label {sequence gap} {
    return ${sequence}_[expr {round(1000 * $gap)}]ps
}

# SCHEDULE
# Edges of one trial at the sources' 50% points, as {time pin level} with
# times in ns, and the times at which the states are sampled. The pair
# completes at `complete`, and the gap runs from there to REF's last rise.

proc window::schedule {sequence gap} {
    variable clear
    variable reset
    variable pair_width
    variable ref_width
    variable fb_delay
    variable fb_width
    variable tail
    variable lead
    variable ramp
    set gap [gap $gap]
    set start [expr {$clear + $reset}]
    set edges [list [list $clear REF 1] [list $clear FB 1] \
        [list [expr {$clear + $pair_width}] REF 0] [list [expr {$clear + $pair_width}] FB 0]]
    switch -- $sequence {
        pair {
            if {$gap < $pair_width + $ramp} {
                fail "a gap of $gap ns in the pair sequence does not leave REF's fall at $pair_width ns before its rise"
            }
            set complete $start
            lappend edges [list $start REF 1] [list $start FB 1] \
                [list [expr {$start + $pair_width}] REF 0] [list [expr {$start + $pair_width}] FB 0]
        }
        fb {
            set complete [expr {$start + $fb_delay}]
            lappend edges [list $start REF 1] [list [expr {$start + $ref_width}] REF 0] \
                [list $complete FB 1] [list [expr {$complete + $fb_width}] FB 0]
        }
        default {fail "unknown sequence '$sequence'"}
    }
    set last [expr {$complete + $gap}]
    lappend edges [list $last REF 1]
    set end [expr {max($last + $tail, $complete + $reset)}]
    set samples [dict create start [expr {$start - $lead}] end $end]
    if {$sequence eq "fb"} {
        dict set samples set [expr {$complete - $lead}]
    }
    return [dict create edges [lsort -real -index 0 $edges] samples $samples peak_from [dict get $samples start]]
}

# CELL DECK
# Each source is an ideal ramp into a sg13g2_inv_1 that drives a
# sg13g2_buf_4, so its waveform is the pin's inverted. The deck prints one
# line: window up_start= dn_start= up_end= dn_end= (up_set=) dn_peak=, in V.

proc window::source {edges pin vdd} {
    variable ramp
    set points [list 0 [number $vdd]]
    set level 0
    foreach edge $edges {
        lassign $edge time name next
        if {$name ne $pin} {
            continue
        }
        if {$next == $level} {
            fail "$pin has two edges to $next in a row"
        }
        lappend points [number [expr {$time - $ramp / 2}]]n [number [expr {(1 - $level) * $vdd}]] \
            [number [expr {$time + $ramp / 2}]]n [number [expr {(1 - $next) * $vdd}]]
        set level $next
    }
    return $points
}

proc window::deck {header cells netlist nodes vdd corner sequence gap} {
    variable cell
    variable load
    variable step
    set plan [schedule $sequence $gap]
    set samples [dict get $plan samples]
    set end [dict get $samples end]
    set text "* $cell reset window, $sequence sequence, gap [gap $gap] ns, $corner\n"
    foreach path [list $header $cells $netlist] {
        append text ".include [file normalize $path]\n"
    }
    append text "VVDD vdd 0 [number $vdd]\nVVSS vss 0 0\n"
    foreach pin {REF FB} {
        set node [string tolower $pin]
        append text "V$pin ${node}_source 0 PWL([source [dict get $plan edges] $pin $vdd])\n"
        append text "X${pin}_INV ${node}_bar ${node}_source vdd vss sg13g2_inv_1\n"
        append text "X${pin}_BUF $node ${node}_bar vdd vss sg13g2_buf_4\n"
    }
    append text "XDUT [join $nodes] $cell\n"
    append text "CUP up 0 [number $load]p\nCDN dn 0 [number $load]p\n"

    # The run goes 20 ps past the last sample, because ngspice finds no value
    # AT its final time
    append text ".control\nset num_threads=1\n"
    append text "tran 1p [number [expr {$end + 0.02}]]n 0 ${step}p\n"
    set fields {}
    foreach {name node time} [list up_start up start dn_start dn start up_end up end dn_end dn end up_set up set] {
        if {[dict exists $samples $time]} {
            append text "meas tran $name FIND v($node) AT=[number [dict get $samples $time]]n\n"
            lappend fields "$name=\$&$name"
        }
    }
    append text "meas tran dn_peak MAX v(dn) FROM=[number [dict get $plan peak_from]]n TO=[number $end]n\n"
    lappend fields "dn_peak=\$&dn_peak"
    append text "echo \"window [join $fields]\"\n.endc\n.end\n"
    return $text
}

# Nodes of the cell's ports in the order of its .subckt line
proc window::nodes {netlist} {
    variable cell
    if {[catch {char::netlist $netlist $cell} found]} {
        fail [regsub {^char: } $found {}]
    }
    set nodes [lmap port [lindex $found 0] {string tolower $port}]
    if {[lsort $nodes] ne [lsort {ref fb up dn vdd vss}]} {
        fail "$netlist: the ports of $cell are [join [lindex $found 0]], not REF FB UP DN VDD VSS"
    }
    return $nodes
}

# MODEL TESTBENCH
# The same edges and samples in Icarus, printing the same line with 0 or 1

proc window::testbench {sequence gap window} {
    variable cell
    set plan [schedule $sequence $gap]
    set samples [dict get $plan samples]
    set override [expr {$window > 0 ? " #(.RESET_WINDOW([number $window]))" : ""}]
    set text "`timescale 1ns/1ps\nmodule pfd_window_tb;\n"
    append text "    reg reference = 1'b0;\n    reg feedback = 1'b0;\n    reg dn_peak = 1'b0;\n"
    append text "    reg up_start, dn_start, up_set;\n    wire up, dn;\n\n"
    append text "    $cell$override dut (.UP(up), .DN(dn), .REF(reference), .FB(feedback));\n\n"

    # A pulse of zero width sets dn_peak too, as a model without delay gives
    append text "    always @(posedge dn) if (\$realtime >= [format %.3f [dict get $plan peak_from]]) dn_peak = 1'b1;\n\n"
    foreach edge [dict get $plan edges] {
        lassign $edge time pin level
        set name [dict get {REF reference FB feedback} $pin]
        append text "    initial #[format %.3f $time] $name = 1'b$level;\n"
    }
    set fields {up_start=%b dn_start=%b}
    set values {up_start dn_start}
    append text "    initial #[format %.3f [dict get $samples start]] begin\n"
    append text "        up_start = up;\n        dn_start = dn;\n    end\n"
    if {[dict exists $samples set]} {
        append text "    initial #[format %.3f [dict get $samples set]] up_set = up;\n"
        lappend fields up_set=%b
        lappend values up_set
    }
    lappend fields up_end=%b dn_end=%b dn_peak=%b
    lappend values up dn dn_peak
    append text "    initial #[format %.3f [dict get $samples end]] begin\n"
    append text "        \$display(\"window [join $fields]\", [join $values {, }]);\n"
    append text "        \$finish;\n    end\nendmodule\n"
    return $text
}

# RECORDS

proc window::read_text {path} {
    if {[catch {char::read_text $path} text]} {
        fail [regsub {^char: } $text {}]
    }
    return $text
}

proc window::needed {sequence} {
    return [concat {up_start dn_start dn_peak up_end dn_end} [expr {$sequence eq "fb" ? "up_set" : ""}]]
}

# Levels in V of the cell's run, from the run.log of its folder
proc window::cell_record {folder name sequence} {
    set log [read_text [file join $folder run.log]]
    if {[catch {spice::records $log window [needed $sequence]} records]} {
        fail "$name: [regsub {^spice: } $records {}]"
    }
    if {[llength $records] != 1} {
        fail "$name: ngspice printed [llength $records] window lines, not one"
    }
    return [lindex $records 0]
}

# Levels of the model's run, 0 or 1, from vvp's output
proc window::model_record {output name sequence} {
    set lines [lsearch -all -inline -regexp [split $output \n] {^\s*window(\s|$)}]
    if {[llength $lines] != 1} {
        fail "$name: vvp printed [llength $lines] window lines, not one"
    }
    set line [string trim [lindex $lines 0]]
    set record [dict create]
    foreach pair [lrange [regexp -all -inline {\S+} $line] 1 end] {
        if {![regexp {^(\w+)=([01])$} $pair all key value]} {
            fail "$name: unreadable level '$pair' in the line '$line'"
        }
        dict set record $key $value
    }
    foreach key [needed $sequence] {
        if {![dict exists $record $key]} {
            fail "$name: the line '$line' has no $key"
        }
    }
    return $record
}

# 1 where REF's last edge set UP, from a record and the level that parts low
# from high. A run whose pair did not go as planned is an error, because its
# last edge would not test the reset.
proc window::counts {record sequence half name} {
    if {[dict get $record up_start] > $half || [dict get $record dn_start] > $half} {
        fail "$name: UP or DN was still high before the first pair, so the clearing pair did not clear the cell"
    }
    if {$sequence eq "fb" && [dict get $record up_set] <= $half} {
        fail "$name: REF's first rise did not set UP before FB's rise"
    }
    if {[dict get $record dn_peak] <= $half} {
        fail "$name: FB's rise did not set DN"
    }
    if {[dict get $record dn_end] > $half} {
        fail "$name: DN was still high at the end, so the pair was not cleared"
    }
    return [expr {[dict get $record up_end] > $half}]
}

# RUNS
# A runner takes a list of {sequence gap} and returns 1 or 0 for each. The
# context holds what the runs need.

proc window::cell_trials {context trials} {
    variable parallel
    dict with context {}
    set folders {}
    foreach trial $trials {
        lassign $trial sequence gap
        set text [deck $header $cells $netlist $nodes $vdd $corner $sequence $gap]
        lappend folders [spice::prepare [file join $folder [label $sequence $gap]] $text]
    }
    if {[catch {spice::run_all $folders $parallel} logs]} {
        set lines [split $logs \n]
        set more [expr {[llength $lines] > 1 ? " (and [expr {[llength $lines] - 1}] more runs)" : ""}]
        fail "[regsub {^spice: } [lindex $lines 0] {}]$more"
    }
    set outcomes {}
    foreach trial $trials run $folders {
        lassign $trial sequence gap
        set name "the cell's [file tail $run]"
        lappend outcomes [counts [cell_record $run $name $sequence] $sequence [expr {$vdd / 2.0}] $name]
    }
    return $outcomes
}

proc window::model_trials {context trials} {
    dict with context {}
    set outcomes {}
    foreach trial $trials {
        lassign $trial sequence gap
        set name [label $sequence $gap]
        set run [file join $folder model $name]
        file delete -force $run
        file mkdir $run
        set bench [file join $run pfd_window_tb.v]
        set handle [open $bench w]
        puts -nonewline $handle [testbench $sequence $gap $window]
        close $handle
        set compiled [file join $run pfd_window_tb.vvp]
        if {[catch {exec iverilog -g2012 -o $compiled -s pfd_window_tb $bench $model 2>@1} output]} {
            fail "iverilog failed on the model's $name: [lindex [split [string trim $output] \n] 0]"
        }
        if {[catch {exec vvp -n $compiled 2>@1} output]} {
            fail "vvp failed on the model's $name: [lindex [split [string trim $output] \n] 0]"
        }
        set handle [open [file join $run run.log] w]
        puts -nonewline $handle $output
        close $handle
        lappend outcomes [counts [model_record $output "the model's $name" $sequence] $sequence 0.5 "the model's $name"]
    }
    return $outcomes
}

# SEARCH
# Results are a dict from {sequence gap} to 1 or 0. Only trials not yet in
# it are run.

proc window::attempt {runner results trials} {
    set new {}
    foreach trial $trials {
        lassign $trial sequence gap
        set key [list $sequence [gap $gap]]
        if {![dict exists $results $key] && $key ni $new} {
            lappend new $key
        }
    }
    if {![llength $new]} {
        return $results
    }
    set outcomes [{*}$runner $new]
    if {[llength $outcomes] != [llength $new]} {
        fail "[llength $outcomes] outcomes for [llength $new] trials"
    }
    foreach key $new outcome $outcomes {
        dict set results $key $outcome
    }
    return $results
}

# Bisection of every sequence at once between the bracket's ends, which
# must lose and take, until the bracket is no wider than the resolution
proc window::bisect {what runner results sequences low high resolution} {
    set low [gap $low]
    set high [gap $high]
    if {![string is double -strict $resolution] || $resolution < 0.002} {
        fail "a resolution of $resolution ns is under 2 ps"
    }
    set span [expr {round(1000 * $resolution)}]
    if {$high <= $low} {
        fail "the bracket from $low to $high ns is empty"
    }
    set ends {}
    foreach sequence $sequences {
        lappend ends [list $sequence $low] [list $sequence $high]
    }
    set results [attempt $runner $results $ends]
    set brackets [dict create]
    foreach sequence $sequences {
        if {[dict get $results [list $sequence $low]]} {
            fail "$what took REF's edge in the $sequence sequence at the bracket's lower end of $low ns"
        }
        if {![dict get $results [list $sequence $high]]} {
            fail "$what lost REF's edge in the $sequence sequence at the bracket's upper end of $high ns"
        }
        dict set brackets $sequence [list [expr {round(1000 * $low)}] [expr {round(1000 * $high)}]]
    }
    while 1 {
        set trials {}
        dict for {sequence bracket} $brackets {
            lassign $bracket lost taken
            if {$taken - $lost > $span} {
                lappend trials [list $sequence [gap [expr {round(($lost + $taken) / 2.0) / 1000.0}]]]
            }
        }
        if {![llength $trials]} {
            break
        }
        set results [attempt $runner $results $trials]
        foreach trial $trials {
            lassign $trial sequence gap
            lassign [dict get $brackets $sequence] lost taken
            set middle [expr {round(1000 * $gap)}]
            if {[dict get $results $trial]} {
                dict set brackets $sequence [list $lost $middle]
            } else {
                dict set brackets $sequence [list $middle $taken]
            }
        }
    }
    return $results
}

# Least gap at which the edge counted in a sequence. Every gap that lost must
# lie under it, or the bisection's premise fails.
proc window::least {what results sequence} {
    set taken {}
    set lost {}
    dict for {key outcome} $results {
        lassign $key name gap
        if {$name eq $sequence} {
            if {$outcome} {
                lappend taken $gap
            } else {
                lappend lost $gap
            }
        }
    }
    if {![llength $taken]} {
        fail "$what took REF's edge in no trial of the $sequence sequence"
    }
    set least [tcl::mathfunc::min {*}$taken]
    if {[llength $lost]} {
        set latest [tcl::mathfunc::max {*}$lost]
        if {$latest > $least} {
            fail "$what took REF's edge in the $sequence sequence at $least ns but lost it at $latest ns"
        }
    }
    return $least
}

# Trials of the cell that the model takes and the cell loses
proc window::lost_edges {cell_results model_results} {
    set count 0
    dict for {key outcome} $cell_results {
        if {![dict exists $model_results $key]} {
            fail "the model has no trial at [lindex $key 1] ns in the [lindex $key 0] sequence"
        }
        if {!$outcome && [dict get $model_results $key]} {
            incr count
        }
    }
    return $count
}

# Least over the sequences of the model's least gap over the cell's
proc window::gap_ratio {cell_gaps model_gaps} {
    set ratios {}
    dict for {sequence gap} $cell_gaps {
        lappend ratios [expr {[dict get $model_gaps $sequence] / double($gap)}]
    }
    if {![llength $ratios]} {
        fail "no sequence to take the ratio of"
    }
    return [tcl::mathfunc::min {*}$ratios]
}

# Greatest of the cell's least gaps over the sequences, the window of the datasheet
proc window::widest {gaps} {
    if {![dict size $gaps]} {
        fail "no sequence to take the window of"
    }
    return [tcl::mathfunc::max {*}[dict values $gaps]]
}

# The model's least gap in each sequence. A sequence whose edge the model
# takes at the bracket's lower end already is not searched, and the least
# gap it took stands, an upper bound on the true one.
proc window::model_gaps {runner results sequences} {
    variable bracket
    variable resolution
    lassign $bracket low high
    set ends {}
    foreach sequence $sequences {
        lappend ends [list $sequence $low] [list $sequence $high]
    }
    set results [attempt $runner $results $ends]
    set searched {}
    foreach sequence $sequences {
        if {![dict get $results [list $sequence [gap $low]]]} {
            lappend searched $sequence
        }
    }
    if {[llength $searched]} {
        set results [bisect "the model" $runner $results $searched $low $high $resolution]
    }
    set gaps [dict create]
    foreach sequence $sequences {
        dict set gaps $sequence [least "the model" $results $sequence]
    }
    return [list $results $gaps]
}

# LIBERTY
# The greater min_period of REF and FB in ns, or 0 where the Liberty is
# missing or neither pin has one

proc window::model_window {path} {
    variable cell
    if {![file exists $path]} {
        return 0
    }
    if {[catch {liberty::min_periods $path $cell} periods]} {
        fail [regsub {^liberty: } $periods {}]
    }
    set found [dict values [dict filter $periods key REF FB]]
    return [expr {[llength $found] ? [tcl::mathfunc::max {*}$found] : 0}]
}

# MAIN

proc window::main {arguments} {
    variable root
    variable model
    variable sequences
    variable fixed
    variable bracket
    variable resolution
    set model_path $model
    set liberty ""
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -model {set arguments [lassign $arguments model_path]}
            -liberty {set arguments [lassign $arguments liberty]}
            default {fail "unknown option $option"}
        }
    }
    if {[llength $arguments]} {
        fail "usage: tclsh benches/pfd_window.tcl ?-model VERILOG? ?-liberty PATH?"
    }
    set vdd [spice::signoff_environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER}]
    set corner $::env(SIGNOFF_CORNER)
    set folder $::env(SIGNOFF_DIR)
    if {$liberty eq ""} {
        set liberty [file join $root lib vultar_$corner.lib]
    }
    foreach tool {ngspice iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
    if {![file readable $model_path]} {
        fail "$model_path is missing"
    }
    set cells [file join [spice::kit] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file readable $cells]} {
        fail "$cells is missing"
    }
    set window [model_window $liberty]
    set nodes [nodes $::env(SIGNOFF_NETLIST)]
    set table [file join $folder pfd_window.csv]
    set models [file join $folder model]

    if {[catch {
        # CELL
        set context [dict create header $::env(SIGNOFF_HEADER) cells $cells netlist $::env(SIGNOFF_NETLIST) \
            nodes $nodes vdd $vdd corner $corner folder $folder]
        set runner [list window::cell_trials $context]
        set trials {}
        foreach sequence $sequences {
            foreach gap [dict get $fixed $sequence] {
                lappend trials [list $sequence $gap]
            }
        }
        set cell_results [attempt $runner {} $trials]
        set cell_results [bisect "the cell" $runner $cell_results $sequences {*}$bracket $resolution]
        set cell_gaps [dict create]
        foreach sequence $sequences {
            dict set cell_gaps $sequence [least "the cell" $cell_results $sequence]
        }

        # MODEL
        set context [dict create model $model_path window $window folder $folder]
        set runner [list window::model_trials $context]
        set model_results [attempt $runner {} [dict keys $cell_results]]
        lassign [model_gaps $runner $model_results $sequences] model_results model_gaps

        # FIGURES
        set lost [lost_edges $cell_results $model_results]
        set ratio [gap_ratio $cell_gaps $model_gaps]
        set widest [widest $cell_gaps]
        set handle [open $table w]
        puts $handle "sequence,gap_ns,cell,model"
        foreach key [lsort -index 0 [lsort -index 1 -real [dict keys $model_results]]] {
            set cell_outcome [expr {[dict exists $cell_results $key] ? [dict get $cell_results $key] : ""}]
            puts $handle "[join $key ,],$cell_outcome,[dict get $model_results $key]"
        }
        close $handle
    } message options]} {
        file delete -force $table $models
        return -options $options $message
    }
    return [list pair_gap_ns [dict get $cell_gaps pair] fb_gap_ns [dict get $cell_gaps fb] \
        model_pair_gap_ns [dict get $model_gaps pair] model_fb_gap_ns [dict get $model_gaps fb] \
        lost_edges $lost gap_ratio $ratio window_ns $widest max_frequency_mhz [expr {1000.0 / $widest}] \
        model_window_ns $window]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {window::main $argv} figures]} {
        puts stderr "pfd_window: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
