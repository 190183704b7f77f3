package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests support.tcl]
source [file join $root doc cells tdc_line.tcl]
set script [file join $root doc cells tdc_line.tcl]
set scratch [file join $root build tests tdc_line]
set stub [file join $root tests cases tdc_line_stub.sp]
set kit_stub [file join $root tests cases tdc_line_kit_stub.sp]
file delete -force $scratch
file mkdir $scratch

# The kit's .spiceinit reads PDK_ROOT from the environment of ngspice
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

proc read_case {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Exit code, merged output and whether each output was written, of the script
# run on the stubs at the typical corner, with an optional stand-in for ngspice
proc run_script {name fake} {
    set out [file join $::scratch $name]
    file delete -force $out
    file mkdir [file join $out doc] [file join $out reports]
    set path $::env(PATH)
    if {$fake ne ""} {
        set folder [file join $out fake_bin]
        file mkdir $folder
        set handle [open [file join $folder ngspice] w]
        puts $handle "#!/bin/sh\n$fake"
        close $handle
        file attributes [file join $folder ngspice] -permissions 0755
        set path $folder:$path
    }
    lassign [run_tool env PATH=$path [info nameofexecutable] $::script -corners typ_1p20V_25C \
        -kit-netlist $::kit_stub -scratch [file join $out work] $::stub [file join $out doc] [file join $out reports]] code output
    set written [list [file exists [file join $out doc vultar_tdcdly_1_line.rst]] \
        [file exists [file join $out reports tdc_line.csv]]]
    return [list $code [message_line $output tdc_line:] $written]
}

# Rows of the CSV as dicts, by line
proc csv_rows {path} {
    set lines [split [string trim [read_case $path]] \n]
    set header [split [lindex $lines 1] ,]
    set rows {}
    foreach line [lrange $lines 2 end] {
        set row {}
        foreach key $header value [split $line ,] {
            dict set row $key $value
        }
        dict set rows [dict get $row line] $row
    }
    return $rows
}

proc near {rows line figure expected share} {
    set value [dict get $rows $line $figure]
    if {abs($value - $expected) <= $share * abs($expected)} {
        return ok
    }
    return "$line $figure = $value, not $expected"
}

# Records as the deck prints them, the nodes rising on edge 1 and falling on edge 2
proc line_record {} {
    return {stages 16 first 4 last 12}
}

proc edge_record {index first last ivdd ivss charge end} {
    return [dict create index $index first $first last $last ivdd $ivdd ivss $ivss charge $charge end $end]
}

proc rise_record {args} {
    return [dict merge [edge_record 1 1e-9 1.4e-9 2e-4 1e-4 1.6e-13 1.2] $args]
}

proc fall_record {args} {
    return [dict merge [edge_record 2 4e-9 4.4e-9 1e-4 2e-4 0.8e-13 0.0] $args]
}

proc log_of {records} {
    set text "Circuit: stub\n"
    foreach {tag record} $records {
        append text "$tag"
        dict for {key value} $record {
            append text " $key=$value"
        }
        append text "\n"
    }
    return $text
}

# ONE RUN ON THE STUBS
# Each node carries its own 2 fF, the next input's 2 fF and the sampler's
# 3 fF, so C = 7 fF, and a pair's middle node 4 fF. Delays are ln(2) R C:
# vultar_tdcdly_1 10 kohm up and 5 kohm down, 48.52 ps and 24.26 ps;
# sg13g2_buf_1 8 kohm and 12 kohm, 38.82 ps and 58.22 ps; a pair of
# sg13g2_inv_1 at 6 kohm and 9 kohm, rising 9 k x 4 fF + 6 k x 7 fF = 54.06
# ps and falling 6 k x 4 fF + 9 k x 7 fF = 60.31 ps. Charge from VDD per
# stage is C x VDD of the node that rises: 8.4 fC when the line rises, and
# for the pair 4 fF x 1.2 V = 4.8 fC when it falls. In steady state each
# stage starts charging when the last one's current has halved, so the peak
# VDD current is 2 VDD / R, 0.24 mA and 0.30 mA for the rising lines; the
# threshold's 30 mV width takes about 10% off it.

set stub_run [run_script stub ""]
set stub_rows {}
if {[lindex $stub_run 0] == 0} {
    set stub_rows [csv_rows [file join $scratch stub reports tdc_line.csv]]
}

test tdc-line-stub-1 {the run on the stubs writes the fragment and the CSV} -body {
    lrange $stub_run 0 0
} -result 0

test tdc-line-stub-2 {delays per stage agree with ln(2) R C, each edge its own} -body {
    list [near $stub_rows tdcdly delay_rise_ps 48.52 0.01] [near $stub_rows tdcdly delay_fall_ps 24.26 0.01] \
        [near $stub_rows buf delay_rise_ps 38.82 0.01] [near $stub_rows buf delay_fall_ps 58.22 0.01] \
        [near $stub_rows inv_pair delay_rise_ps 54.06 0.01] [near $stub_rows inv_pair delay_fall_ps 60.31 0.01]
} -result {ok ok ok ok ok ok}

test tdc-line-stub-3 {charge per stage agrees with C x VDD of the node that rises} -body {
    list [near $stub_rows tdcdly charge_rise_fc 8.4 0.01] [near $stub_rows buf charge_rise_fc 8.4 0.01] \
        [near $stub_rows inv_pair charge_rise_fc 8.4 0.01] [near $stub_rows inv_pair charge_fall_fc 4.8 0.01]
} -result {ok ok ok ok}

test tdc-line-stub-4 {peak VDD current is near 2 VDD / R of the rising line} -body {
    list [near $stub_rows tdcdly ipeak_vdd_ma 0.24 0.15] [near $stub_rows buf ipeak_vdd_ma 0.30 0.15]
} -result {ok ok}

test tdc-line-stub-5 {match from the delays, rise slower in one line and fall slower in another} -body {
    list [near $stub_rows tdcdly match_pct 66.67 0.01] [near $stub_rows buf match_pct 40.0 0.01]
} -result {ok ok}

test tdc-line-stub-6 {areas per stage come from the LEF SIZE of each cell} -body {
    list [dict get $stub_rows tdcdly area_um2] [dict get $stub_rows buf area_um2] [dict get $stub_rows inv_pair area_um2]
} -result {18.14 7.258 10.89}

test tdc-line-stub-7 {both outputs name their generator and run} -body {
    set rst [read_case [file join $scratch stub doc vultar_tdcdly_1_line.rst]]
    set csv [read_case [file join $scratch stub reports tdc_line.csv]]
    list [string match ".. Generated by doc/cells/tdc_line.tcl from tclsh doc/cells/tdc_line.tcl at commit *" $rst] \
        [string match "# Generated by doc/cells/tdc_line.tcl from tclsh doc/cells/tdc_line.tcl at commit *" $csv] \
        [regexp {line of vultar_tdcdly_1 gives 4\d\.\d\d ps rise} $rst]
} -result {1 1 1}

# FIGURES FROM RECORDS

test tdc-line-figures-1 {delay per stage is the time between the nodes over their distance} -body {
    set figures [tdc_line::figures test [line_record] [rise_record] [fall_record last 4.48e-9] 1.2]
    list [format %.3f [dict get $figures delay_rise_ps]] [format %.3f [dict get $figures delay_fall_ps]] \
        [format %.3f [dict get $figures charge_rise_fc]] [format %.3f [dict get $figures charge_fall_fc]]
} -result {50.000 60.000 10.000 5.000}

test tdc-line-figures-2 {the greater peak is kept, rising edge first} -body {
    set figures [tdc_line::figures test [line_record] [rise_record ivdd 3e-4 ivss 2.5e-4] [fall_record ivdd 1e-4 ivss 2e-4] 1.2]
    list [dict get $figures ipeak_vdd_ma] [dict get $figures ipeak_vss_ma]
} -result {0.3 0.25}

test tdc-line-figures-3 {the greater peak is kept, falling edge first} -body {
    set figures [tdc_line::figures test [line_record] [rise_record ivdd 1e-4 ivss 2e-4] [fall_record ivdd 3e-4 ivss 2.5e-4] 1.2]
    list [dict get $figures ipeak_vdd_ma] [dict get $figures ipeak_vss_ma]
} -result {0.3 0.25}

test tdc-line-figures-4 {the match is the same share with either edge the slower} -body {
    set slow_rise [tdc_line::figures test [line_record] [rise_record last 1.48e-9] [fall_record] 1.2]
    set slow_fall [tdc_line::figures test [line_record] [rise_record] [fall_record last 4.48e-9] 1.2]
    list [format %.4f [dict get $slow_rise match_pct]] [format %.4f [dict get $slow_fall match_pct]]
} -result {18.1818 18.1818}

test tdc-line-figures-5 {the last node 0.1 VDD short of VDD passes, just past it fails} -body {
    set passed [catch {tdc_line::figures test [line_record] [rise_record end 1.0801] [fall_record] 1.2}]
    list $passed [catch {tdc_line::figures test [line_record] [rise_record end 1.0799] [fall_record] 1.2} message] $message
} -result {0 1 {tdc_line: test: the last node stood at 1.080 V at the end of the rise, not settled at VDD}}

test tdc-line-figures-6 {the last node 0.1 VDD above VSS passes, just past it fails} -body {
    set passed [catch {tdc_line::figures test [line_record] [rise_record] [fall_record end 0.1199] 1.2}]
    list $passed [catch {tdc_line::figures test [line_record] [rise_record] [fall_record end 0.1201] 1.2} message] $message
} -result {0 1 {tdc_line: test: the last node stood at 0.120 V at the end of the fall, not settled at VSS}}

test tdc-line-figures-7 {a line whose later node switches first fails} -body {
    tdc_line::figures test [line_record] [rise_record last 0.9e-9] [fall_record] 1.2
} -returnCodes error -result {tdc_line: test: the rise reached node 12 before node 4}

test tdc-line-figures-8 {a line record without whole node numbers fails} -body {
    tdc_line::figures test {stages 16 first 4.5 last 12} [rise_record] [fall_record] 1.2
} -returnCodes error -result {tdc_line: test: the line record gives stages 16 between nodes 4.5 and 12}

# RECORDS OF A LOG

test tdc-line-records-1 {a whole log gives the line and both edges} -body {
    lassign [tdc_line::records [log_of [list line [line_record] edge [rise_record] edge [fall_record]]]] line rise fall
    list [dict get $line stages] [dict get $rise index] [dict get $fall index]
} -result {16 1 2}

test tdc-line-records-2 {a garbled value fails} -body {
    tdc_line::records [log_of [list line [line_record] edge [rise_record charge 1.6e-1.3] edge [fall_record]]]
} -returnCodes error -result {tdc_line: unreadable figure 'charge=1.6e-1.3' in the line 'edge index=1 first=1e-9 last=1.4e-9 ivdd=2e-4 ivss=1e-4 charge=1.6e-1.3 end=1.2'}

test tdc-line-records-3 {a missing edge fails} -body {
    tdc_line::records [log_of [list line [line_record] edge [rise_record]]]
} -returnCodes error -result {tdc_line: the run printed 1 edge records, not edges 1 and 2}

test tdc-line-records-4 {edges out of order fail} -body {
    tdc_line::records [log_of [list line [line_record] edge [fall_record] edge [rise_record]]]
} -returnCodes error -result {tdc_line: the run printed 2 edge records, not edges 1 and 2}

test tdc-line-records-5 {a record without a figure fails} -body {
    tdc_line::records [log_of [list line [line_record] edge [dict remove [rise_record] ivss] edge [fall_record]]]
} -returnCodes error -match glob -result {tdc_line: the line 'edge index=1 *' has no ivss}

test tdc-line-records-6 {no line record fails} -body {
    tdc_line::records [log_of [list edge [rise_record] edge [fall_record]]]
} -returnCodes error -result {tdc_line: the run printed 0 line records, not 1}

# CHECK AGAINST THE EDGE BENCH

proc bench_log {rise fall} {
    return "rise                =  [expr {$rise * 1e-12}] targ=  1.1e-09 trig=  1.0e-09\nrise_ps             =  $rise\nfall_ps             =  $fall\n"
}

proc agreements {check} {
    return [list [dict get $check rise agrees] [dict get $check fall agrees]]
}

test tdc-line-check-1 {a delay 2% off the bench agrees, just past it not, on either edge} -body {
    set line {delay_rise_ps 50.0 delay_fall_ps 60.0}
    list [agreements [tdc_line::check $line [bench_log 49.0197 58.8236]]] \
        [agreements [tdc_line::check $line [bench_log 49.0190 58.8236]]] \
        [agreements [tdc_line::check $line [bench_log 49.0197 58.8226]]]
} -result {{1 1} {0 1} {1 0}}

test tdc-line-check-2 {a line faster than the bench by just past 2% disagrees} -body {
    set line {delay_rise_ps 50.0 delay_fall_ps 60.0}
    list [agreements [tdc_line::check $line [bench_log 51.0203 61.2244]]] \
        [agreements [tdc_line::check $line [bench_log 51.0210 61.2254]]]
} -result {{1 1} {0 0}}

test tdc-line-check-3 {the bench's figures are read from its log, each once} -body {
    list [catch {tdc_line::check {delay_rise_ps 50 delay_fall_ps 60} "rise_ps = 50\n"} message] $message \
        [catch {tdc_line::check {delay_rise_ps 50 delay_fall_ps 60} "rise_ps = 5.0.1\nfall_ps = 60\n"} message] $message
} -result {1 {tdc_line: fall_ps is printed 0 times in the run of benches/tdc_edges.sp, not once} 1 {tdc_line: unreadable rise_ps = 5.0.1 in the run of benches/tdc_edges.sp}}

# RUNS THAT FAIL WRITE NOTHING

test tdc-line-run-1 {ngspice that prints nothing fails and writes no output} -body {
    run_script silent "exit 0"
} -result {1 {tdc_line: the run printed 0 line records, not 1 (see *} {0 0}} -match glob

test tdc-line-run-2 {a garbled record fails and writes no output} -body {
    run_script garbled {echo "line stages=16 first=4 last=12"; echo "edge index=1 first=1e-9 last=x"; echo "edge index=2"}
} -result {1 {tdc_line: unreadable figure 'last=x' *} {0 0}} -match glob

test tdc-line-run-3 {ngspice that fails writes no output} -body {
    run_script failing {echo "Error: no such vector v(n4)"; exit 1}
} -result {1 {tdc_line: ngspice failed in *} {0 0}} -match glob

test tdc-line-run-4 {a run without the corner of the check fails before any simulation} -body {
    lassign [run_tool [info nameofexecutable] $script -corners slow_1p08V_125C $stub $scratch/none $scratch/none] code output
    list $code [message_line $output tdc_line:] [file exists $scratch/none]
} -result {1 {tdc_line: the corners must hold typ_1p20V_25C, where the line is checked against benches/tdc_edges.sp} 0}

cleanupTests
