package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests support.tcl]
source [file join $root char liberty.tcl]
corners::load [file join $root signoff vultar.limits.toml]
set scratch [file join $root build tests liberty]
file delete -force $scratch
file mkdir $scratch

set generator [file join $root char liberty.tcl]
set lef [file join $root tests cases char_cells.lef]
set kit_lib [file join [spice::kit] libs.ref sg13g2_stdcell lib]

# CRAFTED RESULTS
# Every entry of every table differs: rows fall by 0.1 from the first
# transition, columns rise by 0.001 along the loads.
set transitions {0.01 0.02605 0.06787 0.1768 0.4606 0.7435 1.2}
set loads {0.001 0.002107 0.004441 0.009359 0.01972 0.04157 0.06035 0.0876}
set kinds {cell_rise rise_transition cell_fall fall_transition rise_power fall_power ic_rise ic_fall
    ipeak_vdd_rise ipeak_vdd_fall ipeak_vss_rise ipeak_vss_fall charge_vdd_rise charge_vdd_fall}

proc crafted_table {base transitions loads} {
    set rows {}
    for {set row 0} {$row < [llength $transitions]} {incr row} {
        set values {}
        for {set column 0} {$column < [llength $loads]} {incr column} {
            lappend values [expr {$base + ([llength $transitions] - $row) * 0.1 + $column * 0.001}]
        }
        lappend rows $values
    }
    return $rows
}

# One arc, with cell_rise from rise_base, cell_fall from fall_base and every
# other table from a base of its own
proc crafted_arc {related sense when rise_base fall_base {transitions ""} {loads ""}} {
    if {$transitions eq ""} {
        set transitions $::transitions
        set loads $::loads
    }
    set tables {}
    set base 10
    foreach kind $::kinds {
        switch -- $kind {
            cell_rise {set start $rise_base}
            cell_fall {set start $fall_base}
            default {set start [incr base 10]}
        }
        dict set tables $kind [crafted_table $start $transitions $loads]
    }
    set supply [list [dict create when $when edge rise transition 0.01 load 0.0876 delay 0.1234567 slew 0.2 \
        ivdd 1.28602 ivss 0.19128 charge 131.913 ic 1.01511]]
    return [dict create output Y related $related sense $sense when $when tables $tables supply $supply \
        input_charge {rise 0.0087 fall 0.0087}]
}

proc crafted_corner {vdd temp leakage arcs inputs} {
    set capacitance {}
    foreach pin $inputs {
        dict set capacitance $pin {rise 0.00873 fall 0.00872 capacitance 0.008725 least 0.0087 greatest 0.0088}
    }
    return [dict create vdd $vdd temp $temp leakage $leakage swing {Y {0.0 1.2 0}} arcs $arcs capacitance $capacitance]
}

proc inverter_result {{corners {typ_1p20V_25C slow_1p08V_125C}} {arcs ""}} {
    if {$arcs eq ""} {
        set arcs [list [crafted_arc A negative_unate "" 1 3]]
    }
    set result [dict create cell vultar_binv_1 inputs A outputs Y functions {Y !A} max_capacitance 0.0876 \
        transitions $::transitions loads $::loads corners {}]
    foreach corner $corners {
        dict set result corners $corner [crafted_corner [corners::get $corner vdd] [corners::get $corner temp] \
            {!A 290.33 A 275.368} $arcs A]
    }
    return $result
}

proc xor_result {} {
    set arcs [list [crafted_arc A positive_unate !B 1 3] [crafted_arc A negative_unate B 1.5 2.5] \
        [crafted_arc B positive_unate !A 4 6] [crafted_arc B negative_unate A 4.5 5.5]]
    set leakage {!A&!B 100.0 !A&B 200.0 A&!B 300.0 A&B 400.0}
    return [dict create cell vultar_bxor2_1 inputs {A B} outputs Y functions {Y A^B} max_capacitance 0.05 \
        transitions $::transitions loads $::loads \
        corners [dict create typ_1p20V_25C [crafted_corner 1.2 25 $leakage $arcs {A B}]]]
}

proc result_file {name result} {
    set path [file join $::scratch $name.result]
    char::write_result $path $result
    return $path
}

proc write_text {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc typical_text {args} {
    return [liberty::library_text typ_1p20V_25C $args [liberty::lef_sizes $::lef]]
}

proc typical_file {args} {
    return [write_text typical_[incr ::typical_count].lib [typical_text {*}$args]]
}

# Text of the first group that opens with head, up to its closing brace
proc group {text head} {
    set start [string first $head $text]
    if {$start < 0} {
        error "no group '$head'"
    }
    set depth 0
    for {set index $start} {$index < [string length $text]} {incr index} {
        switch -- [string index $text $index] {
            "\{" {incr depth}
            "\}" {
                if {[incr depth -1] == 0} {
                    return [string range $text $start $index]
                }
            }
        }
    }
    error "group '$head' is not closed"
}

# Exit code, whether out and out.part exist, and the first line of the output
proc run_liberty {out args} {
    lassign [run_tool tclsh $::generator {*}$args] code output
    set line [lindex [split $output \n] 0]
    return [list $code [file exists $out] [file exists $out.part] $line]
}

# UNITS AND THRESHOLDS
test units-1 {units, thresholds and nominal conditions are those of the kit's Liberty at each corner} -body {
    set differences {}
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        set ours [liberty::library_text $corner [list [inverter_result]] [liberty::lef_sizes $lef]]
        set kit [char::read_text [file join $kit_lib sg13g2_stdcell_$corner.lib]]
        foreach attribute {capacitive_load_unit current_unit leakage_power_unit pulling_resistance_unit time_unit
                voltage_unit input_threshold_pct_fall input_threshold_pct_rise output_threshold_pct_fall
                output_threshold_pct_rise slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
                slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise slew_derate_from_library
                nom_process nom_temperature nom_voltage} {
            set pattern "(?n)^\\s*$attribute\\M\\s*(.*)$"
            if {![regexp $pattern $kit all expected]} {
                error "the kit's Liberty at $corner has no $attribute"
            }
            if {![regexp $pattern $ours all value] || $value ne $expected} {
                lappend differences "$corner $attribute"
            }
        }
    }
    set differences
} -result {}

test units-2 {slew thresholds are the levels the characteriser measures at} -body {
    set text [typical_text [inverter_result]]
    set values {}
    foreach {attribute share} [list slew_lower_threshold_pct_rise $char::slew_low slew_lower_threshold_pct_fall $char::slew_low \
            slew_upper_threshold_pct_rise $char::slew_high slew_upper_threshold_pct_fall $char::slew_high] {
        regexp "$attribute : (\\S+);" $text all value
        lappend values [expr {$value == round($share * 100)}]
    }
    set values
} -result {1 1 1 1}

test units-3 {the operating conditions carry the corner's voltage and temperature} -body {
    set text [liberty::library_text slow_1p08V_125C [list [inverter_result]] [liberty::lef_sizes $lef]]
    group $text "operating_conditions ("
} -result "operating_conditions (vultar_slow_1p08V_125C) {\n    process : 1;\n    temperature : 125;\n    voltage : 1.08;\n  }"

# CELLS
test cell-1 {the area is the LEF SIZE of each cell, whatever SITE comes before} -body {
    set text [typical_text [inverter_result] [xor_result]]
    list [regexp {area : 137.894;} [group $text "cell (vultar_binv_1)"]] \
        [regexp {area : 159.667;} [group $text "cell (vultar_bxor2_1)"]]
} -result {1 1}

test cell-2 {the output pin carries max_capacitance and the least load as min_capacitance} -body {
    set pin [group [typical_text [inverter_result]] "pin (Y)"]
    list [regexp {\n      max_capacitance : 0.0876;} $pin] [regexp {\n      min_capacitance : 0.001;} $pin] \
        [regexp {function : "!A";} $pin]
} -result {1 1 1}

test cell-3 {tables come out in index order, row by row as characterised} -body {
    set timing [group [typical_text [inverter_result]] "timing ()"]
    set table [group $timing "cell_rise (delay_7x8)"]
    lmap text [regexp -all -inline {"[^"]*"} $table] {string trim $text \"}
} -result {{0.01, 0.02605, 0.06787, 0.1768, 0.4606, 0.7435, 1.2} {0.001, 0.002107, 0.004441, 0.009359, 0.01972, 0.04157, 0.06035, 0.0876} {1.7, 1.701, 1.702, 1.703, 1.704, 1.705, 1.706, 1.707} {1.6, 1.601, 1.602, 1.603, 1.604, 1.605, 1.606, 1.607} {1.5, 1.501, 1.502, 1.503, 1.504, 1.505, 1.506, 1.507} {1.4, 1.401, 1.402, 1.403, 1.404, 1.405, 1.406, 1.407} {1.3, 1.301, 1.302, 1.303, 1.304, 1.305, 1.306, 1.307} {1.2, 1.201, 1.202, 1.203, 1.204, 1.205, 1.206, 1.207} {1.1, 1.101, 1.102, 1.103, 1.104, 1.105, 1.106, 1.107}}

test cell-4 {the delay and energy templates share the grid of the result} -body {
    set text [typical_text [inverter_result]]
    list [regexp {lu_table_template \(delay_7x8\) \{\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n    index_1 \("0.01, 0.02605, 0.06787, 0.1768, 0.4606, 0.7435, 1.2"\);\n    index_2 \("0.001, 0.002107, 0.004441, 0.009359, 0.01972, 0.04157, 0.06035, 0.0876"\);} $text] \
        [regexp {power_lut_template \(energy_7x8\)} $text] [regexp {rise_power \(energy_7x8\)} $text]
} -result {1 1 1}

test cell-5 {each input state has its leakage with its when, and the cell the average} -body {
    set cell [group [typical_text [xor_result]] "cell (vultar_bxor2_1)"]
    list [regexp {cell_leakage_power : 250;} $cell] [regexp -all -inline {value : \S+;\s+when : "[^"]*";} $cell]
} -result {1 {{value : 100;
      when : "!A&!B";} {value : 200;
      when : "!A&B";} {value : 300;
      when : "A&!B";} {value : 400;
      when : "A&B";}}}

test cell-6 {each arc of a conditional pin has its when, sdf_cond and sense} -body {
    set cell [group [typical_text [xor_result]] "cell (vultar_bxor2_1)"]
    set arcs {}
    foreach {all related when sdf sense} [regexp -all -inline {related_pin : "(\w+)";\s+when : "([^"]*)";\s+sdf_cond : "([^"]*)";\s+timing_sense : (\w+);} $cell] {
        lappend arcs [list $related $when $sdf $sense]
    }
    list $arcs [regexp -all {internal_power \(\) \{\s+related_pin : "\w+";\s+when : } $cell]
} -result {{{A !B !B positive_unate} {A B B negative_unate} {B !A !A positive_unate} {B A A negative_unate}} 4}

test cell-7 {an arc without a condition has no when} -body {
    regexp {when|sdf_cond} [group [typical_text [inverter_result]] "timing ()"]
} -result 0

test cell-8 {supply figures are defined once and given in each timing group, row by row} -body {
    set text [typical_text [inverter_result]]
    set defined [regexp -all -inline {define \((\w+), timing, string\);} $text]
    set timing [group $text "timing ()"]
    regexp {vultar_ipeak_vdd_rise_ma : "([^"]*)";} $timing all rows
    set rows [split $rows ";"]
    list [lmap {all name} $defined {set name}] [llength $rows] [string trim [lindex $rows 0]] [string trim [lindex $rows end]]
} -result {{vultar_ipeak_vdd_rise_ma vultar_ipeak_vdd_fall_ma vultar_ipeak_vss_rise_ma vultar_ipeak_vss_fall_ma vultar_charge_vdd_rise_fc vultar_charge_vdd_fall_fc} 7 {80.7, 80.701, 80.702, 80.703, 80.704, 80.705, 80.706, 80.707} {80.1, 80.101, 80.102, 80.103, 80.104, 80.105, 80.106, 80.107}}

test cell-9 {each input pin carries its capacitance and the largest transition} -body {
    set pin [group [typical_text [inverter_result]] "pin (A)"]
    list [regexp {capacitance : 0.008725;} $pin] [regexp {rise_capacitance : 0.00873;} $pin] \
        [regexp {fall_capacitance : 0.00872;} $pin] [regexp {max_transition : 1.2;} $pin]
} -result {1 1 1 1}

# LIBERTY FROM THE COMMAND LINE
test lib-1 {results and a LEF make a Liberty file} -body {
    set out [file join $scratch lib_1.lib]
    set result [result_file lib_1 [inverter_result]]
    lassign [run_liberty $out lib typ_1p20V_25C $lef $out $result] code exists partial
    set text [char::read_text $out]
    list $code $exists $partial [string match "/\* Generated by char/liberty.tcl *\nlibrary (vultar_typ_1p20V_25C) \{*" $text] \
        [string equal $text [typical_text [inverter_result]]]
} -result {0 1 0 1 1}

test lib-2 {a result without the corner fails and leaves no Liberty} -body {
    set out [file join $scratch lib_2.lib]
    set result [result_file lib_2 [inverter_result typ_1p20V_25C]]
    run_liberty $out lib slow_1p08V_125C $lef $out $result
} -result {1 0 0 {liberty: vultar_binv_1 was not characterised at slow_1p08V_125C}}

test lib-3 {a LEF without the cell fails and leaves no Liberty} -body {
    set out [file join $scratch lib_3.lib]
    set result [dict replace [inverter_result] cell vultar_bnand2_1]
    run_liberty $out lib typ_1p20V_25C $lef $out [result_file lib_3 $result]
} -result {1 0 0 {liberty: the LEF has no SIZE for vultar_bnand2_1, so its area is unknown}}

test lib-4 {a garbled result file fails and leaves no Liberty} -body {
    set out [file join $scratch lib_4.lib]
    set text [char::read_text [result_file lib_4 [inverter_result]]]
    set path [write_text lib_4_cut.result [string range $text 0 [expr {[string length $text] / 2}]]]
    lassign [run_liberty $out lib typ_1p20V_25C $lef $out $path] code exists partial line
    list $code $exists $partial [string match {char: *lib_4_cut.result is not a characterisation result} $line]
} -result {1 0 0 1}

test lib-5 {a missing result file fails and leaves no Liberty} -body {
    set out [file join $scratch lib_5.lib]
    lassign [run_liberty $out lib typ_1p20V_25C $lef $out [file join $scratch absent.result]] code exists partial line
    list $code $exists $partial [string match {char: *absent.result is missing} $line]
} -result {1 0 0 1}

test lib-6 {a garbled LEF SIZE fails and leaves no Liberty} -body {
    set out [file join $scratch lib_6.lib]
    lassign [run_liberty $out lib typ_1p20V_25C [file join $root tests cases char_bad_size.lef] $out \
        [result_file lib_6 [inverter_result]]] code exists partial line
    list $code $exists $partial [string match {liberty: *char_bad_size.lef: unreadable SIZE of vultar_binv_1: SIZE 18.2.40 BY 7.560 ;} $line]
} -result {1 0 0 1}

test lib-7 {a corner not in the limits file fails and leaves no Liberty} -body {
    set out [file join $scratch lib_7.lib]
    lassign [run_liberty $out lib typ_1p25V_25C $lef $out [result_file lib_7 [inverter_result]]] code exists partial line
    list $code $exists $partial [string match {corners: no corner typ_1p25V_25C*} $line]
} -result {1 0 0 1}

test lib-8 {a result without a cell_fall table fails, naming it, and leaves no Liberty} -body {
    set out [file join $scratch lib_8.lib]
    set arc [crafted_arc A negative_unate "" 1 3]
    dict unset arc tables cell_fall
    lassign [run_liberty $out lib typ_1p20V_25C $lef $out [result_file lib_8 [inverter_result typ_1p20V_25C [list $arc]]]] \
        code exists partial line
    list $code $exists $partial [string match *cell_fall* $line]
} -result {1 0 0 1}

test lib-9 {a table of another size than its indices fails and leaves no Liberty} -body {
    set out [file join $scratch lib_9.lib]
    set arc [crafted_arc A negative_unate "" 1 3]
    dict set arc tables cell_rise [lrange [dict get $arc tables cell_rise] 0 end-1]
    lassign [run_liberty $out lib typ_1p20V_25C $lef $out [result_file lib_9 [inverter_result typ_1p20V_25C [list $arc]]]] \
        code exists partial line
    list $code $exists $partial [string match liberty:* $line]
} -result {1 0 0 1}

test lib-10 {a failed run removes the Liberty of an earlier run} -setup {
    set out [file join $scratch lib_10.lib]
    write_text lib_10.lib "library (stale) {\n}\n"
} -body {
    lassign [run_liberty $out lib slow_1p08V_125C $lef $out [result_file lib_10 [inverter_result typ_1p20V_25C]]] code exists
    list $code $exists
} -result {1 0}

# VERILOG SPECIFY DELAYS
test specify-1 {the delays are the typical entries at the specify transition and load index} -body {
    list $liberty::specify_transition_index $liberty::specify_load_index \
        [liberty::specify_delays [typical_file [inverter_result]] vultar_binv_1 Y]
} -result {3 3 {A {1.403 3.403}}}

test specify-2 {the transition index picks the row and the load index the column} -setup {
    set liberty::specify_transition_index 2
    set liberty::specify_load_index 5
} -body {
    liberty::specify_delays [typical_file [inverter_result]] vultar_binv_1 Y
} -cleanup {
    set liberty::specify_transition_index 3
    set liberty::specify_load_index 3
} -result {A {1.505 3.505}}

test specify-3 {the slowest of two timing groups of a pin is taken, in either order} -body {
    set first [crafted_arc A negative_unate "" 1 3.5]
    set second [crafted_arc A negative_unate "" 1.5 3]
    list [liberty::specify_delays [typical_file [inverter_result typ_1p20V_25C [list $first $second]]] vultar_binv_1 Y] \
        [liberty::specify_delays [typical_file [inverter_result typ_1p20V_25C [list $second $first]]] vultar_binv_1 Y]
} -result {{A {1.903 3.903}} {A {1.903 3.903}}}

test specify-4 {each related pin of a cell among others gets its own delays} -body {
    liberty::specify_delays [typical_file [inverter_result] [xor_result]] vultar_bxor2_1 Y
} -result {A {1.903 3.403} B {4.903 6.403}}

test specify-5 {a grid without the specify entry fails} -body {
    set small {0.01 0.1 1.2}
    set arc [crafted_arc A negative_unate "" 1 3 $small $small]
    set result [dict replace [inverter_result typ_1p20V_25C [list $arc]] transitions $small loads $small]
    liberty::specify_delays [typical_file $result] vultar_binv_1 Y
} -returnCodes error -result {liberty: cell_rise of vultar_binv_1 has no number at row 3, column 3}

test specify-6 {a Liberty without the cell fails} -body {
    liberty::specify_delays [typical_file [xor_result]] vultar_binv_1 Y
} -returnCodes error -match glob -result {liberty: */typical_*.lib has no cell vultar_binv_1}

test verilog-1 {the Verilog model gives rise then fall for each arc} -body {
    set source [write_text verilog_1.lib [typical_text [inverter_result]]]
    set out [file join $scratch verilog_1.v]
    lassign [run_liberty $out verilog vultar_binv_1 $source $out] code exists
    set text [char::read_text $out]
    list $code [regexp -all -inline {\(A => Y\) = \([^)]*\);} $text] [regexp -all -inline {assign Y = [^;]*;} $text] \
        [lindex [split $text \n] 0]
} -result {0 {{(A => Y) = (1.403, 3.403);}} {{assign Y = ~A;}} {// Generated by char/liberty.tcl from verilog_1.lib. Do not edit.}}

test verilog-2 {a Liberty without the cell fails and leaves no model} -body {
    set source [write_text verilog_2.lib [typical_text [xor_result]]]
    set out [file join $scratch verilog_2.v]
    run_liberty $out verilog vultar_binv_1 $source $out
} -match glob -result {1 0 0 {liberty: */verilog_2.lib has no cell vultar_binv_1}}

test verilog-3 {a cell not in the library fails and leaves no model} -body {
    set source [write_text verilog_3.lib [typical_text [xor_result]]]
    set out [file join $scratch verilog_3.v]
    run_liberty $out verilog vultar_bxor2_1 $source $out
} -result {1 0 0 {liberty: vultar_bxor2_1 is not in char/cells.tcl}}

# SUPPLY FIGURES
test supply-1 {the supply CSV has its title, its columns and a row for each point} -body {
    set out [file join $scratch supply_1.csv]
    lassign [run_liberty $out supply typ_1p20V_25C $out [result_file supply_1a [inverter_result]] \
        [result_file supply_1b [xor_result]]] code exists
    set lines [split [string trimright [char::read_text $out] \n] \n]
    list $code [lindex $lines 0] [lindex $lines 1] [llength $lines] [lindex $lines 2] [lindex $lines 4]
} -result {0 {# Generated by char/liberty.tcl from the results of char/char.tcl at typ_1p20V_25C. Do not edit.} cell,pin,related_pin,when,output_edge,transition_ns,load_pf,delay_ns,slew_ns,ipeak_vdd_ma,ipeak_vss_ma,charge_vdd_fc,ic_peak_ma 7 vultar_binv_1,Y,A,,rise,0.01,0.0876,0.12346,0.2,1.286,0.19128,131.91,1.0151 vultar_bxor2_1,Y,A,B,rise,0.01,0.0876,0.12346,0.2,1.286,0.19128,131.91,1.0151}

test supply-2 {every row has as many fields as the header} -body {
    set out [file join $scratch supply_2.csv]
    run_liberty $out supply typ_1p20V_25C $out [result_file supply_2 [xor_result]]
    lsort -unique [lmap line [lrange [split [string trimright [char::read_text $out] \n] \n] 1 end] {llength [split $line ,]}]
} -result 13

test supply-3 {a result without the corner fails clearly and leaves no CSV} -body {
    set out [file join $scratch supply_3.csv]
    run_liberty $out supply slow_1p08V_125C $out [result_file supply_3 [inverter_result typ_1p20V_25C]]
} -result {1 0 0 {liberty: vultar_binv_1 was not characterised at slow_1p08V_125C}}

test supply-4 {too few arguments fail with the usage} -body {
    set out [file join $scratch supply_4.csv]
    lassign [run_liberty $out supply typ_1p20V_25C $out] code exists partial line
    list $code $exists [string match {liberty: usage: *} $line]
} -result {1 0 1}

test specify-two-outputs {each output of a two-output cell takes its own arcs' delays} -body {
    set to_y [crafted_arc A negative_unate "" 1 3]
    set to_z [dict replace [crafted_arc A positive_unate "" 5 7] output Z]
    set result [dict create cell vultar_bxor2_1 inputs A outputs {Y Z} functions {Y !A Z A} max_capacitance 0.05 \
        transitions $::transitions loads $::loads \
        corners [dict create typ_1p20V_25C [crafted_corner 1.2 25 {!A 100.0 A 200.0} [list $to_y $to_z] A]]]
    set text [typical_text $result]
    set path [write_text two_outputs.lib $text]
    expr {[liberty::specify_delays $path vultar_bxor2_1 Y] ne [liberty::specify_delays $path vultar_bxor2_1 Z]}
} -result 1

test levels-1 {settled levels are written per corner, reduced swing named} -body {
    set result [dict replace [inverter_result] levels {typ_1p20V_25C {Y {0.0 1.2 0}} fast_1p32V_m40C {Y {0.2 1.1 1}}}]
    lrange [split [string trim [liberty::levels_text [list $result]]] \n] 1 end
} -result {cell,pin,corner,low_v,high_v,reduced_swing vultar_binv_1,Y,typ_1p20V_25C,0,1.2,no vultar_binv_1,Y,fast_1p32V_m40C,0.2,1.1,yes}

test levels-2 {a result without settled levels fails and writes no file} -body {
    set out [file join $::scratch levels.csv]
    file delete -force $out
    set code [catch {exec [info nameofexecutable] [file join $::root char liberty.tcl] levels $out \
        [result_file no_levels [inverter_result]] 2>@1} output]
    list $code [file exists $out] [string match {*holds no settled levels*} $output]
} -result {1 0 1}

cleanupTests
