package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches dcodly_history.tcl]
source [file join $root benches dcodly_path.tcl]
corners::load [file join $root signoff vultar.limits.toml]
set scratch [file join $root build tests dcodly_history]
file delete -force $scratch
file mkdir $scratch

# The kit's .spiceinit reads PDK_ROOT from the environment of ngspice
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set kit [spice::kit]
set corner typ_1p20V_25C
set vdd [corners::get $corner vdd]
set case_liberty [file join $root tests cases dcodly_history.lib]
set liberty [file join $root build lib vultar_$corner.lib]

# HELPERS

# Exit code, standard output and standard error of a bench script, run with
# the given environment
proc script_run {script arguments environment} {
    global root scratch
    set messages [file join $scratch script.stderr]
    set settings [lmap {name value} $environment {string cat $name = $value}]
    set command [list env {*}$settings [info nameofexecutable] [file join $root benches $script] {*}$arguments]
    set channel [open |[concat $command [list 2> $messages]]]
    set output [read $channel]
    set code 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set handle [open $messages]
    set errors [read $handle]
    close $handle
    return [list $code $output $errors]
}

# Figures of "name = value" lines as a dict
proc figures_of {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line all name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Models of the corner and VDD, as sign-off's header gives them
proc header {} {
    global scratch corner vdd kit
    return [write_file [file join $scratch header.spice] "* $corner\n[corners::models $corner $kit].param vdd=$vdd\n"]
}

# Environment of the history bench with an empty run folder of its own
proc history_environment {name} {
    global root scratch corner vdd
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    return [list SIGNOFF_HEADER [header] SIGNOFF_NETLIST [file join $root build extracted vultar_dcodly_1.spice] \
        SIGNOFF_DIR $folder SIGNOFF_VDD $vdd SIGNOFF_CORNER $corner]
}

proc folder_files {name} {
    global scratch
    return [lsort [lmap path [glob -nocomplain -directory [file join $scratch $name] *] {file tail $path}]]
}

# 1 where the ratio of a table against ngspice passes the limit of 1
proc past {table measured} {
    return [expr {[history::ratio $table $measured] > 1.0}]
}

# HISTORY BENCH, RATIO
# At 100 ps the bound is 5 ps, at 20 ps it is the floor of 2 ps.
test history-ratio-1 {a table 4.9% off a 100 ps delay is within the limit and 5.1% off is past it, on both sides} -body {
    list [past 0.1049 0.1] [past 0.1051 0.1] [past 0.0951 0.1] [past 0.0949 0.1] \
        [format %.3f [history::ratio 0.1051 0.1]]
} -result {0 1 0 1 1.020}

test history-ratio-2 {a table 1.9 ps off a 20 ps delay is within the limit and 2.1 ps off is past it, on both sides} -body {
    list [past 0.0219 0.02] [past 0.0221 0.02] [past 0.0181 0.02] [past 0.0179 0.02] \
        [format %.3f [history::ratio 0.0179 0.02]]
} -result {0 1 0 1 1.050}

test history-ratio-3 {an ngspice delay that is not positive cannot be compared} -body {
    history::ratio 0.1 0.0
} -returnCodes error -result {cannot compare the table's 0.1 ns with the ngspice figure of 0.0 ns}

# HISTORY BENCH, WORST
test history-greatest-1 {the greatest ratio is found first and last} -body {
    list [history::greatest {2.0 0.5 0.7}] [history::greatest {0.7 0.5 2.0}]
} -result {2.0 2.0}

test history-greatest-2 {no ratio at all fails} -body {
    history::greatest {}
} -returnCodes error -result {no ratio to take the greatest of}

# Each point gives its cell_fall ratio, then its fall_transition ratio
test history-summary-1 {each history's worst is taken over both tables of every point, in either order} -body {
    set points {
        {settled {a 1} {0.3 1.7}} {settled {b 2} {2.5 0.1}}
        {running {c 3} {0.4 0.2}} {running {d 4} {0.1 0.9}}
    }
    list [lrange [history::summary $points] 0 3] [lrange [history::summary [lreverse $points]] 0 3]
} -result {{settled_worst 2.5 running_worst 0.9} {settled_worst 2.5 running_worst 0.9}}

test history-summary-2 {every point's figures follow the two worst, in the order of the points} -body {
    set points {{running {e 5} {0.1 0.2}} {settled {f 6 g 7} {0.2 0.3}} {running {h 8} {0.3 0.2}}}
    history::summary $points
} -result {settled_worst 0.3 running_worst 0.3 e 5 f 6 g 7 h 8}

test history-summary-3 {a history without a point fails} -body {
    history::summary {{settled {} {0.2 0.3}}}
} -returnCodes error -result {no ratio to take the greatest of}

test history-summary-4 {the settled history holds four loads and the running history the two light ones, at both transitions} -body {
    list $history::transitions [dict get $history::loads settled] [dict get $history::loads running]
} -result {{0.01 0.1768} {0.001 0.006694 0.04481 0.3} {0.001 0.006694}}

# HISTORY BENCH, GRID AND TABLES
test history-grid-1 {a value within 1e-3 of an index entry is found and one just past is not} -body {
    set index {0.01 0.02605 0.06787 0.1768}
    list [history::position $index 0.1768 transition] [history::position $index 0.17695 transition] \
        [catch {history::position $index 0.1771 transition}]
} -result {3 3 1}

test history-grid-2 {a transition not in the index fails and names the index} -body {
    history::position {0.01 0.02605 0.06787} 0.02 transition
} -returnCodes error -result {transition 0.02 is not in the Liberty's index (0.01, 0.02605, 0.06787)}

# The case's rows are the transitions 0.01, 0.1768 and 0.5 ns and its columns
# the loads 0.001, 0.006694, 0.04481 and 0.3 pF. cell_fall holds 0.0RC,
# fall_transition 0.1RC, cell_rise 0.5RC and rise_transition 0.6RC, for row
# R and column C.
test history-table-1 {cell_fall and fall_transition are read at the transition's row and the load's column} -body {
    set tables [history::tables $case_liberty]
    list [history::table_value $tables cell_fall 0.1768 0.3] [history::table_value $tables fall_transition 0.01 0.006694] \
        [history::table_value $tables cell_fall 0.5 0.001] [history::table_value $tables fall_transition 0.1768 0.04481]
} -result {0.024 0.112 0.031 0.123}

test history-table-2 {a Liberty without fall_transition fails} -body {
    history::tables [file join $root tests cases dcodly_history_no_slew.lib]
} -returnCodes error -match glob -result {*dcodly_history_no_slew.lib: the arc from A to Y of vultar_dcodly_1 has no fall_transition}

test history-table-3 {a missing Liberty fails} -body {
    history::tables [file join $root tests cases dcodly_history_none.lib]
} -returnCodes error -match glob -result {*dcodly_history_none.lib is missing}

# HISTORY BENCH, BAD INPUT
test history-inputs-1 {a missing Liberty stops the bench with one line, no figure and no run folder} -body {
    set environment [history_environment inputs_1]
    lassign [script_run dcodly_history.tcl [list -liberty [file join $root tests cases dcodly_history_none.lib]] $environment] \
        code output errors
    list $code $output [regsub {^dcodly_history: \S*/} $errors {}] [folder_files inputs_1]
} -result {1 {} {dcodly_history_none.lib is missing
} {}}

test history-inputs-2 {a Liberty without fall_transition stops the bench with one line, no figure and no run folder} -body {
    set environment [history_environment inputs_2]
    lassign [script_run dcodly_history.tcl [list -liberty [file join $root tests cases dcodly_history_no_slew.lib]] $environment] \
        code output errors
    list $code $output [regsub {^dcodly_history: \S*/} $errors {}] [folder_files inputs_2]
} -result {1 {} {dcodly_history_no_slew.lib: the arc from A to Y of vultar_dcodly_1 has no fall_transition
} {}}

test history-inputs-3 {a grid point off the Liberty's index stops the bench before any run} -body {
    set environment [history_environment inputs_3]
    lassign [script_run dcodly_history.tcl [list -liberty [file join $root tests cases dcodly_history_off_grid.lib]] $environment] \
        code output errors
    list $code $output $errors [folder_files inputs_3]
} -result {1 {} {dcodly_history: transition 0.1768 is not in the Liberty's index (0.01, 0.2, 0.5)
} {}}

# HISTORY BENCH, NGSPICE RECORDS
# A rises through 50% at 108.333 ps and Y falls through 80%, 50% and 20% at
# 118.333, 148.333 and 348.333 ps: a delay of 40 ps and a slew of 230 ps.
set settled_record "edge a_mid=108.333 y_rise=0 y_mid=148.333 y_low=348.333 peak=1.2 y_high=118.333"

proc edge_figures {log history} {
    set edge [history::edge $log $history $::vdd]
    return [list [format %.4f [dict get $edge delay]] [format %.4f [dict get $edge slew]]]
}

test history-edge-1 {delay and slew are read from a settled record} -body {
    edge_figures "noise\n$settled_record\n" settled
} -result {0.0400 0.2300}

test history-edge-2 {a running record must have A cross 50% 1 ns after Y, within 0.5 ps} -body {
    set good "edge a_mid=1500.3 y_rise=500 y_mid=1540.3 y_low=1700 peak=1.19 y_high=1510"
    set late "edge a_mid=1501.3 y_rise=500 y_mid=1540.3 y_low=1700 peak=1.19 y_high=1510"
    list [edge_figures $good running] [catch {edge_figures $late running} message] $message
} -result {{0.0400 0.1900} 1 {in the running run A rose 1001.30 ps after Y, not 1000.0 ps}}

test history-edge-3 {a missing, garbled or absent ngspice figure fails} -body {
    set messages {}
    foreach log [list [regsub { y_mid=\S+} $settled_record {}] [regsub {y_mid=\S+} $settled_record {y_mid=148.3.3}] \
            [regsub {y_mid=\S+} $settled_record {y_mid=nan}] "no edge here" "$settled_record\n$settled_record"] {
        catch {history::edge $log settled $vdd} message
        lappend messages $message
    }
    join $messages \n
} -result {the settled run: the line 'edge a_mid=108.333 y_rise=0 y_low=348.333 peak=1.2 y_high=118.333' has no y_mid
the settled run: unreadable figure 'y_mid=148.3.3' in the line 'edge a_mid=108.333 y_rise=0 y_mid=148.3.3 y_low=348.333 peak=1.2 y_high=118.333'
the settled run: unreadable figure 'y_mid=nan' in the line 'edge a_mid=108.333 y_rise=0 y_mid=nan y_low=348.333 peak=1.2 y_high=118.333'
the settled run printed 0 edge lines, not one
the settled run printed 2 edge lines, not one}

test history-edge-4 {crossings out of order or a missing 80% crossing of a full fall fail} -body {
    set messages {}
    foreach log [list [regsub {y_low=\S+} $settled_record {y_low=140}] [regsub {y_high=\S+} $settled_record {y_high=150}] \
            [regsub { y_high=\S+} $settled_record {}]] {
        catch {history::edge $log settled $vdd} message
        lappend messages $message
    }
    join $messages \n
} -result {the settled run has Y at 20% at 140 ps, not after its 50% at 148.333 ps
the settled run has Y at 80% at 150 ps, not before its 50% at 148.333 ps
the settled run has no 80% fall of Y, although Y reached 1.2 V}

# Y peaked at 0.9 V (75% of VDD), so it has no 80% crossing and no slew
test history-point-1 {a point where Y stayed under 90% of VDD fails in either history} -body {
    set tables [history::tables $case_liberty]
    set log "edge a_mid=1500 y_rise=500 y_mid=1540 y_low=1800 peak=0.9"
    set edge [history::edge $log running $vdd]
    set messages {}
    foreach history {running settled} {
        catch {history::point_figures $tables $history 0.01 0.3 $edge $vdd} message
        lappend messages $message
    }
    join [list [dict get $edge slew] {*}$messages] \n
} -result {
Y of the run running_t0p01_c0p3 stood at 0.9 V before its fall, under 90% of VDD
Y of the run settled_t0p01_c0p3 stood at 0.9 V before its fall, under 90% of VDD}

test history-point-2 {a point gives its cell_fall ratio, then its fall_transition ratio, against the table's own values} -body {
    set tables [history::tables $case_liberty]
    set edge [dict create delay 0.0125 slew 0.1 peak 1.2]
    lassign [history::point_figures $tables settled 0.1768 0.001 $edge $vdd] figures ratios
    list [lmap ratio $ratios {format %.3f $ratio}] [dict get $figures settled_t0p1768_c0p001_fall_table_ps] \
        [dict get $figures settled_t0p1768_c0p001_slew_table_ps]
} -result {{4.250 4.200} 21.0 121.0}

# Y peaked at 1.05 V (87.5% of VDD) past its 80% crossing, then at 1.09 V
test history-point-3 {a point where Y fell from just under 90% of VDD fails although it has a slew, and one just over passes} -body {
    set tables [history::tables $case_liberty]
    set log "edge a_mid=1500 y_rise=500 y_mid=1540 y_low=1800 peak=1.05 y_high=1510"
    set edge [history::edge $log running $vdd]
    set failed [catch {history::point_figures $tables running 0.01 0.006694 $edge $vdd} message]
    dict set edge peak 1.09
    lassign [history::point_figures $tables running 0.01 0.006694 $edge $vdd] figures ratios
    list [format %.3f [dict get $edge slew]] $failed $message [llength $ratios]
} -result {0.290 1 {Y of the run running_t0p01_c0p006694 stood at 1.05 V before its fall, under 90% of VDD} 2}

# PATH BENCH, MARGIN
# At 100 ps OpenSTA may be 5 ps faster, at 20 ps it may be 2 ps faster.
proc holds {sta ngspice} {
    return [expr {[path::margin $sta $ngspice] >= 1.0}]
}

test path-margin-1 {OpenSTA 4.9% faster than a 100 ps delay holds and 5.1% faster misses} -body {
    list [holds 95.1 100.0] [holds 94.9 100.0] [format %.4f [path::margin 94.9 100.0]]
} -result {1 0 0.9989}

test path-margin-2 {OpenSTA 1.9 ps faster than a 20 ps delay holds and 2.1 ps faster misses} -body {
    list [holds 18.1 20.0] [holds 17.9 20.0] [format %.4f [path::margin 17.9 20.0]]
} -result {1 0 0.9944}

test path-margin-3 {an ngspice delay of 2 ps or less leaves no room and fails} -body {
    list [catch {path::margin 1.0 2.0} message] $message [catch {path::margin 1.0 1.5}]
} -result {1 {the ngspice delay of 2.0 ps leaves no room under its bound of 5% or 2 ps} 1}

test path-least-1 {the least margin is found first and last} -body {
    list [path::least {0.6 1.2 0.9}] [path::least {0.9 1.2 0.6}] [catch {path::least {}}]
} -result {0.6 0.6 1}

# Every stage and edge at 100 ps in ngspice and 100 ps in OpenSTA, but for
# one stage and edge that OpenSTA times at 60 ps
proc synthetic_figures {slow_stage slow_edge} {
    set ngspice [dict create]
    set sta [dict create]
    foreach stage $path::stages {
        foreach {edge direction} $path::edges {
            dict set ngspice $stage $edge 100.0
            dict set sta $stage $direction 100.0
        }
    }
    dict set sta $slow_stage $slow_edge 60.0
    return [dict get [path::figures $ngspice $sta] sta_margin]
}

test path-least-2 {the least margin over stages and edges is found at the first and the last stage} -body {
    list [format %.4f [synthetic_figures tdc1 rise]] [format %.4f [synthetic_figures binv fall]]
} -result {0.6316 0.6316}

# PATH BENCH, NGSPICE FIGURES

proc path_log {{drop ""} {change ""} {value ""}} {
    set text "ngspice run\n"
    foreach stage {tdc1 tdc2 dco1 dco2 binv path} delay {50 51 52 53 54 900} {
        foreach edge {first fall next} {
            set name ${stage}_${edge}_ps
            if {$name eq $drop} {
                continue
            }
            set printed $delay
            if {$name eq $change} {
                set printed $value
            }
            append text "$name = $printed\n"
        }
    }
    return $text
}

test path-ngspice-1 {every stage's delay is read at every edge} -body {
    set delays [path::ngspice_delays [path_log]]
    list [dict get $delays tdc1 first] [dict get $delays dco2 fall] [dict get $delays binv next] [dict get $delays path next]
} -result {50 53 54 900}

test path-ngspice-2 {a missing, garbled or doubled ngspice figure fails} -body {
    set messages {}
    foreach log [list [path_log dco2_first_ps] [path_log "" dco2_fall_ps 5.3.1] [path_log "" dco2_fall_ps nan] \
            "[path_log]binv_next_ps = 54\n"] {
        catch {path::ngspice_delays $log} message
        lappend messages $message
    }
    join $messages \n
} -result {the ngspice figure dco2_first_ps is missing
the ngspice figure dco2_fall_ps is unreadable: dco2_fall_ps = 5.3.1
the ngspice figure dco2_fall_ps is unreadable: dco2_fall_ps = nan
the ngspice figure binv_next_ps is printed twice}

test path-ngspice-3 {a path delay that reaches the next input edge fails} -body {
    path::ngspice_delays [path_log "" path_fall_ps 3000]
} -returnCodes error -result {the path took 3000 ps on the fall edge, outside the window of 3000.0 ps, so its stages did not settle}

# PATH BENCH, OPENSTA REPORT
# Each stage takes 10 ps more than the one before, from 50 ps rising and
# 55 ps falling
proc sta_report {{drop ""} {change ""} {value ""}} {
    set text "OpenSTA 3.1.0\n"
    foreach edge {rise fall} begin {0.05 0.055} {
        append text "paths $edge 1\n"
        set time 0.1
        set delay $begin
        foreach stage {tdc1 tdc2 dco1 dco2 binv} {
            foreach pin {A Y} {
                set line "arrival $edge $stage/$pin [format %.6f $time]"
                if {$line eq $change} {
                    set line $value
                }
                if {$line ne $drop} {
                    append text "$line\n"
                }
                if {$pin eq "A"} {
                    set time [expr {$time + $delay}]
                }
            }
            set delay [expr {$delay + 0.01}]
        }
    }
    return "${text}end of report\n"
}

test path-sta-1 {each stage's delay is its output's arrival less its input's} -body {
    set delays [path::sta_delays [sta_report]]
    lmap stage {tdc1 dco2 binv} {
        list [format %.3f [dict get $delays $stage rise]] [format %.3f [dict get $delays $stage fall]]
    }
} -result {{50.000 55.000} {80.000 85.000} {90.000 95.000}}

test path-sta-2 {a missing or garbled arrival line, a warning, a second path or an early end fails} -body {
    set report [sta_report]
    set line [lsearch -inline -glob [split $report \n] "arrival rise dco2/Y *"]
    set messages {}
    foreach text [list [sta_report $line] [sta_report "" $line "arrival rise dco2/Y 0.1.2"] \
            [sta_report "" $line "arrival rise dco2/Y"] "Warning: path.v line 3, module x not found.\n$report" \
            [string map {"paths fall 1" "paths fall 2"} $report] [string map {"end of report" ""} $report]] {
        catch {path::sta_delays $text} message
        lappend messages $message
    }
    join $messages \n
} -result {OpenSTA gave no arrival at dco2/Y on the path from a rise
unreadable OpenSTA line 'arrival rise dco2/Y 0.1.2'
unreadable OpenSTA line 'arrival rise dco2/Y'
OpenSTA: Warning: path.v line 3, module x not found.
OpenSTA found 2 paths from a fall of path_in, not one
the OpenSTA report ended early}

# PATH BENCH, POST SCRIPT ON BAD INPUT

proc post_folder {name log} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder run.log] $log
    return $folder
}

test path-post-1 {a run.log without a figure stops the post script with one line and leaves no file} -body {
    set folder [post_folder post_1 [path_log binv_fall_ps]]
    lassign [script_run dcodly_path.tcl {} [list SIGNOFF_DIR $folder SIGNOFF_CORNER $corner]] code output errors
    list $code $output $errors [folder_files post_1]
} -result {1 {} {dcodly_path: the ngspice figure binv_fall_ps is missing
} run.log}

test path-post-2 {a kit Liberty that OpenSTA cannot read stops the post script and leaves no file} -body {
    set folder [post_folder post_2 [path_log]]
    set kit_root [file join $scratch post_2_kit]
    set library_folder [file join $kit_root ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    file mkdir $library_folder
    file copy -force [file join $root tests cases dcodly_path_garbled.lib] [file join $library_folder sg13g2_stdcell_$corner.lib]
    lassign [script_run dcodly_path.tcl {} [list SIGNOFF_DIR $folder SIGNOFF_CORNER $corner PDK_ROOT $kit_root]] \
        code output errors
    list $code $output [string match "dcodly_path: OpenSTA failed: Error: * line 7, syntax error\n" $errors] [folder_files post_2]
} -result {1 {} 1 run.log}

test path-post-3 {a missing kit Liberty stops the post script and leaves no file} -body {
    set folder [post_folder post_3 [path_log]]
    set kit_root [file join $scratch post_3_kit]
    file mkdir $kit_root
    lassign [script_run dcodly_path.tcl {} [list SIGNOFF_DIR $folder SIGNOFF_CORNER $corner PDK_ROOT $kit_root]] \
        code output errors
    list $code $output [regsub {^dcodly_path: \S*/} $errors {}] [folder_files post_3]
} -result {1 {} {sg13g2_stdcell_typ_1p20V_25C.lib is missing
} run.log}

# HISTORY BENCH, LIVE
# One light point at the typical corner on the extracted netlist

set history_live {}
proc history_live {} {
    global history_live
    if {$history_live eq ""} {
        lassign [script_run dcodly_history.tcl {-transitions 0.01 -loads 0.001} [history_environment live]] code output errors
        if {$code} {
            error "the history bench failed: $errors"
        }
        set history_live [figures_of $output]
    }
    return $history_live
}

test history-live-1 {one point prints every figure, and each worst is the greater of its point's ratios} -body {
    set figures [history_live]
    set missing {}
    foreach history {settled running} {
        foreach figure {fall_ps fall_table_ps fall_ratio slew_ps slew_table_ps slew_ratio peak_v} {
            if {![dict exists $figures ${history}_t0p01_c0p001_$figure]} {
                lappend missing ${history}_t0p01_c0p001_$figure
            }
        }
    }
    set worst {}
    foreach history {settled running} {
        set greater [expr {max([dict get $figures ${history}_t0p01_c0p001_fall_ratio], \
            [dict get $figures ${history}_t0p01_c0p001_slew_ratio])}]
        lappend worst [expr {abs([dict get $figures ${history}_worst] - $greater) < 1e-5 * $greater}]
    }
    set arc [lindex [dict get [liberty::read $liberty vultar_dcodly_1] Y arcs] 0]
    set table [expr {1e3 * [lindex [dict get $arc cell_fall] 0 0]}]
    list $missing $worst [dict size $figures] \
        [expr {abs([dict get $figures settled_t0p01_c0p001_fall_table_ps] - $table) < 1e-3}]
} -result {{} {1 1} 16 1}

# The hand-written deck starts from rest at another time, with another time
# step and the deck's own .meas
test history-live-2 {the settled fall and slew agree with a hand-written deck within 2%} -body {
    set text "* hand check\n.include [header]\n.include [file join $root build extracted vultar_dcodly_1.spice]\n"
    append text ".include [file join $root tests cases dcodly_history_hand.sp]\n"
    set log [spice::run [spice::prepare [file join $scratch hand] $text]]
    set hand [dict create]
    foreach name {hand_fall_ps hand_slew_ps} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log all value]} {
            error "the hand deck printed no $name"
        }
        dict set hand $name $value
    }
    set figures [history_live]
    list [expr {abs([dict get $figures settled_t0p01_c0p001_fall_ps] / [dict get $hand hand_fall_ps] - 1) < 0.02}] \
        [expr {abs([dict get $figures settled_t0p01_c0p001_slew_ps] / [dict get $hand hand_slew_ps] - 1) < 0.02}]
} -result {1 1}

# At 300 fF the settled stage starts from the rail, but the running one has
# Y at about 80% of VDD when A rises
test history-live-3 {a running point at 300 fF stops the bench with one line and no figure} -body {
    lassign [script_run dcodly_history.tcl {-transitions 0.01 -loads 0.3} [history_environment live_heavy]] code output errors
    list $code $output [regsub {stood at \S+ V} $errors {stood at X V}]
} -result {1 {} {dcodly_history: Y of the run running_t0p01_c0p3 stood at X V before its fall, under 90% of VDD
}}

# PATH BENCH, LIVE
# The deck on the extracted netlists and the kit's cells at the typical
# corner, then the post script on its log

set path_live {}
proc path_live {} {
    global path_live root scratch kit
    if {$path_live eq ""} {
        set text "* path\n.include [header]\n"
        append text ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\n"
        foreach cell {vultar_tdcdly_1 vultar_dcodly_1 vultar_binv_1} {
            append text ".include [file join $root build extracted $cell.spice]\n"
        }
        append text ".include [file join $root benches dcodly_path.sp]\n"
        set folder [spice::prepare [file join $scratch path_live] $text]
        spice::run $folder
        lassign [script_run dcodly_path.tcl {} [list SIGNOFF_DIR $folder SIGNOFF_CORNER $::corner]] code output errors
        if {$code} {
            error "the path post script failed: $errors"
        }
        set path_live [list $folder [figures_of $output]]
    }
    return $path_live
}

test path-live-1 {the path prints both delays of every stage at every edge, and sta_margin is the least margin} -body {
    lassign [path_live] folder figures
    set missing {}
    set margins {}
    foreach stage $path::stages {
        foreach edge {first fall next} {
            foreach figure {ngspice_ps sta_ps margin} {
                if {![dict exists $figures ${stage}_${edge}_$figure]} {
                    lappend missing ${stage}_${edge}_$figure
                }
            }
            lappend margins [dict get $figures ${stage}_${edge}_margin]
        }
    }
    list $missing [expr {[dict get $figures sta_margin] == [tcl::mathfunc::min {*}$margins]}] \
        [expr {[dict get $figures dco2_first_sta_ps] == [dict get $figures dco2_next_sta_ps]}]
} -result {{} 1 1}

# Bilinear in both indexes, as the Liberty's table_lookup model asks, and
# carried on along the end segments outside them
proc interpolate {index_1 index_2 rows transition load} {
    set positions {}
    set shares {}
    foreach value [list $transition $load] index [list $index_1 $index_2] {
        set position 0
        while {$position < [llength $index] - 2 && [lindex $index $position+1] < $value} {
            incr position
        }
        set low [lindex $index $position]
        set high [lindex $index $position+1]
        lappend positions $position
        lappend shares [expr {($value - $low) / ($high - $low)}]
    }
    lassign $positions row column
    lassign $shares row_share column_share
    set lower [expr {[lindex $rows $row $column] + $column_share * ([lindex $rows $row $column+1] - [lindex $rows $row $column])}]
    set upper [expr {[lindex $rows $row+1 $column] + $column_share * ([lindex $rows $row+1 $column+1] - [lindex $rows $row+1 $column])}]
    return [expr {$lower + $row_share * ($upper - $lower)}]
}

# Slew at dco2/A and load on dco2/Y from OpenSTA's own report of the rising path
proc dco2_conditions {folder} {
    global root kit liberty corner
    set script "read_liberty [file join $kit libs.ref sg13g2_stdcell lib sg13g2_stdcell_$corner.lib]\n"
    append script "read_liberty $liberty\nread_verilog [file join $folder path.v]\nlink_design dcodly_path\n"
    append script "set_input_transition 0.05 \[get_ports path_in\]\nset_load 0.1 \[get_ports path_out\]\n"
    append script "report_checks -unconstrained -rise_from \[get_ports path_in\] -fields {slew cap input_pins} -digits 6\n"
    set output [exec sta -no_init -exit [write_file [file join $folder check.sta] $script] </dev/null 2>@1]
    if {![regexp -line {^\s+(\S+)\s+\S+\s+\S+\s+v dco2/A } $output all slew]} {
        error "no slew at dco2/A in:\n$output"
    }
    if {![regexp -line {^\s+(\S+)\s+\S+\s+\S+\s+\S+\s+\^ dco2/Y } $output all load]} {
        error "no load on dco2/Y in:\n$output"
    }
    return [list $slew $load]
}

test path-live-2 {OpenSTA's rise of the second vultar_dcodly_1 is the Liberty's cell_rise at its slew and load} -body {
    lassign [path_live] folder figures
    lassign [dco2_conditions $folder] slew load
    set arc [lindex [dict get [liberty::read $liberty vultar_dcodly_1] Y arcs] 0]
    set hand [expr {1e3 * [interpolate [dict get $arc index_1] [dict get $arc index_2] [dict get $arc cell_rise] $slew $load]}]
    set other [expr {1e3 * [interpolate [dict get $arc index_1] [dict get $arc index_2] [dict get $arc cell_fall] $slew $load]}]
    set timed [dict get $figures dco2_first_sta_ps]
    list [expr {abs($timed - $hand) < 0.05 ? "ok" : "OpenSTA $timed ps, by hand $hand ps"}] [expr {abs($timed - $other) > 10}]
} -result {ok 1}

# The hand-written deck holds only the driver, the first vultar_tdcdly_1 and
# its load, starts from rest at another time, with another time step and the
# deck's own .meas
test path-live-3 {the first vultar_tdcdly_1's delay on the first rise agrees with a hand-written deck within 2%} -body {
    lassign [path_live] folder figures
    set text "* hand check\n.include [header]\n"
    append text ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\n"
    append text ".include [file join $root build extracted vultar_tdcdly_1.spice]\n"
    append text ".include [file join $root tests cases dcodly_path_hand.sp]\n"
    set log [spice::run [spice::prepare [file join $scratch path_hand] $text]]
    if {![regexp -line {^hand_tdc_ps\s*=\s*(\S+)} $log all hand]} {
        error "the hand deck printed no hand_tdc_ps"
    }
    set bench [dict get $figures tdc1_first_ngspice_ps]
    expr {abs($bench / $hand - 1) < 0.02 ? "ok" : "bench $bench ps, hand deck $hand ps"}
} -result ok

cleanupTests
