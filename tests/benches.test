package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
set scratch [file join $root build tests benches]
file mkdir $scratch

# Runs one bench deck on the given netlists and returns the figures it prints
proc run_bench {name deck netlists params {models {}}} {
    global root kit scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $kit libs.tech ngspice .spiceinit] $folder
    set text "* $name\n"
    foreach {param value} $params {
        append text ".param $param = $value\n"
    }
    append text $models
    foreach netlist $netlists {
        append text ".include [file join $root $netlist]\n"
    }
    append text ".include [file join $root benches $deck]\n.end\n"
    set handle [open [file join $folder top.sp] w]
    puts $handle $text
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b top.sp >& run.log << ""}]
    cd $here
    set handle [open [file join $folder run.log]]
    set log [read $handle]
    close $handle
    if {$status || [regexp -nocase {\merror\M} $log]} {
        error "bench $name failed: [string range $log 0 400]"
    }
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)} $line all figure value]} {
            dict set figures [string tolower $figure] $value
        }
    }
    return $figures
}

proc stub {name body} {
    global root
    set path [file join $root build tests benches $name.sp]
    set handle [open $path w]
    puts $handle ".subckt vultar_binv_1 A Y VDD VSS\n$body\nRY Y VSS 1meg\n.ends"
    close $handle
    return [file join build tests benches $name.sp]
}

set tt_models ".lib cornerMOSlv.lib mos_tt\n.lib cornerHBT.lib hbt_typ\n.temp 25\n"

# QUIESCENT BENCH
test quiescent-1 {each input state is read into its own figure} -body {
    set netlist [stub low_small {Bload VDD VSS I = v(A) > 0.66 ? 2u : 0.5u}]
    set figures [run_bench quiescent_1 quiescent.sp [list $netlist] {vdd 1.32}]
    list [expr {abs([dict get $figures iq_low_ua] - 0.5) < 1e-3}] [expr {abs([dict get $figures iq_high_ua] - 2.0) < 1e-3}]
} -result {1 1}

test quiescent-2 {the states are not swapped when the larger current is at A low} -body {
    set netlist [stub low_large {Bload VDD VSS I = v(A) > 0.66 ? 0.5u : 2u}]
    set figures [run_bench quiescent_2 quiescent.sp [list $netlist] {vdd 1.32}]
    list [expr {[dict get $figures iq_low_ua] > 1.99}] [expr {[dict get $figures iq_high_ua] < 0.51}]
} -result {1 1}

test quiescent-3 {a current just past 1 uA is reported above the limit} -body {
    set netlist [stub past_limit {Rload VDD VSS 1.306931meg}]
    set figures [run_bench quiescent_3 quiescent.sp [list $netlist] {vdd 1.32}]
    set value [dict get $figures iq_low_ua]
    expr {$value > 1.0 && $value < 1.02}
} -result 1

test quiescent-4 {a cell netlist with the wrong ports fails} -body {
    set path [file join $root build tests benches wrong_ports.sp]
    set handle [open $path w]
    puts $handle ".subckt vultar_binv_1 A Y VDD\nRload VDD A 1meg\n.ends"
    close $handle
    run_bench quiescent_4 quiescent.sp [list build/tests/benches/wrong_ports.sp] {vdd 1.32}
} -returnCodes error -match glob -result {bench quiescent_4 failed*}

# SWING BENCH
# Q1 stops carrying 10 uA when VDD - Y falls to VBE at 10 uA. The process
# specification gives 3.8 uA at VBE = 0.7 V (section 3.1), so
# VBE(10 uA) = 0.7 + 0.0257 ln(10 / 3.8) = 0.725 V and Y = 1.2 - 0.725 = 0.475 V.
test swing-1 {Q1's top of conduction agrees with VDD less VBE at 10 uA} -body {
    set figures [run_bench swing_1 binv_swing.sp {cells/vultar_binv_1/vultar_binv_1.spice} {vdd 1.2} $tt_models]
    expr {abs([dict get $figures q1_top_v] - 0.475) < 0.03}
} -result 1

test swing-2 {the largest VCE of each device is VDD within 5%} -body {
    set figures [run_bench swing_2 binv_swing.sp {cells/vultar_binv_1/vultar_binv_1.spice} {vdd 1.2} $tt_models]
    list [expr {abs([dict get $figures q1_vce_max_v] / 1.2 - 1) < 0.05}] \
        [expr {abs([dict get $figures q2_vce_max_v] / 1.2 - 1) < 0.05}]
} -result {1 1}

test swing-3 {a cell without Q1 fails} -body {
    set path [file join $root build tests benches no_q1.sp]
    set handle [open [file join $root cells vultar_binv_1 vultar_binv_1.spice]]
    set text [read $handle]
    close $handle
    regsub -line {^XQ1 .*$} $text {} text
    set handle [open $path w]
    puts $handle $text
    close $handle
    run_bench swing_3 binv_swing.sp {build/tests/benches/no_q1.sp} {vdd 1.2} $tt_models
} -returnCodes error -match glob -result {bench swing_3 failed*}

cleanupTests
