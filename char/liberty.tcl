set char_folder [file dirname [file normalize [info script]]]
source [file join $char_folder char.tcl]
source [file join $char_folder cells.tcl]
source [file join $char_folder liberty_read.tcl]

namespace eval liberty {
    variable generator char/liberty.tcl
    variable library_prefix vultar

    # Verilog specify delays are the typical table's entry at this transition
    # and load index, the middle of the grid
    variable specify_transition_index 3
    variable specify_load_index 3

    # Supply figures of each timing group as user-defined attributes: name,
    # table of the characteriser, unit
    variable supply_attributes {
        vultar_ipeak_vdd_rise_ma ipeak_vdd_rise
        vultar_ipeak_vdd_fall_ma ipeak_vdd_fall
        vultar_ipeak_vss_rise_ma ipeak_vss_rise
        vultar_ipeak_vss_fall_ma ipeak_vss_fall
        vultar_charge_vdd_rise_fc charge_vdd_rise
        vultar_charge_vdd_fall_fc charge_vdd_fall
    }
}

proc liberty::fail {message} {
    error "liberty: $message"
}

proc liberty::number {value} {
    return [format %.6g $value]
}

proc liberty::index {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

# AREA FROM THE LEF

proc liberty::lef_sizes {path} {
    set sizes {}
    set macro ""
    foreach line [split [char::read_text $path] \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line all name]} {
            set macro $name
        } elseif {$macro ne "" && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line all width height]} {
            if {![string is double -strict $width] || ![string is double -strict $height]} {
                fail "$path: unreadable SIZE of $macro: [string trim $line]"
            }
            dict set sizes $macro [list $width $height]
        }
    }
    return $sizes
}

# TEXT

proc liberty::check_shape {name transitions loads rows} {
    if {[llength $rows] != [llength $transitions]} {
        fail "$name has [llength $rows] rows for [llength $transitions] transitions"
    }
    foreach row $rows {
        if {[llength $row] != [llength $loads]} {
            fail "$name has a row of [llength $row] values for [llength $loads] loads"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                fail "$name holds '$value', not a number"
            }
        }
    }
}

proc liberty::table {indent name template transitions loads rows} {
    check_shape $name $transitions $loads $rows
    set pad [string repeat " " $indent]
    set text "$pad$name ($template) {\n"
    append text "$pad  index_1 ([index $transitions]);\n"
    append text "$pad  index_2 ([index $loads]);\n"
    append text "$pad  values ( \\\n"
    set lines {}
    foreach row $rows {
        lappend lines "$pad    [index $row]"
    }
    append text "[join $lines ", \\\n"] \\\n"
    append text "$pad  );\n$pad}\n"
    return $text
}

# Table over the input transition alone, for a pin's own power
proc liberty::table_1d {indent name template transitions values} {
    if {[llength $values] != [llength $transitions]} {
        fail "$name has [llength $values] values for [llength $transitions] transitions"
    }
    set pad [string repeat " " $indent]
    set text "$pad$name ($template) {\n"
    append text "$pad  index_1 ([index $transitions]);\n"
    append text "$pad  values ([index $values]);\n"
    append text "$pad}\n"
    return $text
}

proc liberty::cell_text {result corner area} {
    set name [dict get $result cell]
    set data [dict get $result corners $corner]
    set transitions [dict get $result transitions]
    set loads [dict get $result loads]
    set size [llength $transitions]x[llength $loads]
    set leakage [dict get $data leakage]
    set values [dict values $leakage]
    set average [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]

    set text "  cell ($name) {\n"
    append text "    area : [number $area];\n"
    append text "    cell_leakage_power : [number $average];\n"
    foreach {condition value} $leakage {
        append text "    leakage_power () {\n      value : [number $value];\n      when : \"$condition\";\n    }\n"
    }
    set registers [expr {[dict exists $result registers] ? [dict get $result registers] : {}}]
    set clocks {}
    dict for {register description} $registers {
        append text "    ff ($register, ${register}N) {\n"
        append text "      clocked_on : \"[dict get $description clock]\";\n"
        append text "      next_state : \"[dict get $description next]\";\n"
        append text "      clear : \"[dict get $description clear]\";\n"
        append text "    }\n"
        lappend clocks [dict get $description clock]
    }
    if {[dict exists $result internal]} {
        dict for {pin function} [dict get $result internal] {
            append text "    pin ($pin) {\n      direction : \"internal\";\n      function : \"$function\";\n    }\n"
        }
    }
    foreach pin [dict get $result outputs] {
        append text "    pin ($pin) {\n"
        append text "      direction : \"output\";\n"
        append text "      function : \"[dict get $result functions $pin]\";\n"
        append text "      min_capacitance : [number [lindex $loads 0]];\n"
        append text "      max_capacitance : [number [dict get $result max_capacitance]];\n"
        foreach arc [dict get $data arcs] {
            if {[dict get $arc output] ne $pin} {
                continue
            }
            set tables [dict get $arc tables]
            append text "      timing () {\n"
            append text "        related_pin : \"[dict get $arc related]\";\n"
            if {[dict get $arc when] ne ""} {
                append text "        when : \"[dict get $arc when]\";\n"
                append text "        sdf_cond : \"[dict get $arc when]\";\n"
            }
            set clocked [char::clocked [dict get $arc sense]]
            if {$clocked} {
                # A clock that clears the register is a rising_edge arc
                # with fall tables only
                set edge [expr {[dict get $arc sense] eq "rising_edge" ? "rise" : "fall"}]
                append text "        timing_sense : non_unate;\n"
                append text "        timing_type : rising_edge;\n"
                set kinds [list cell_$edge ${edge}_transition]
                set powers [list ${edge}_power]
            } else {
                append text "        timing_sense : [dict get $arc sense];\n"
                append text "        timing_type : combinational;\n"
                set kinds {cell_rise rise_transition cell_fall fall_transition}
                set powers {rise_power fall_power}
            }
            foreach kind $kinds {
                append text [table 8 $kind delay_$size $transitions $loads [dict get $tables $kind]]
            }
            variable supply_attributes
            foreach {attribute kind} $supply_attributes {
                if {$clocked && ![string match *_${edge}* $kind]} {
                    continue
                }
                check_shape $attribute $transitions $loads [dict get $tables $kind]
                set rows [lmap row [dict get $tables $kind] {join [lmap value $row {number $value}] {, }}]
                append text "        $attribute : \"[join $rows { ; }]\";\n"
            }
            append text "      }\n"
            append text "      internal_power () {\n"
            append text "        related_pin : \"[dict get $arc related]\";\n"
            if {[dict get $arc when] ne ""} {
                append text "        when : \"[dict get $arc when]\";\n"
            }
            foreach kind $powers {
                append text [table 8 $kind energy_$size $transitions $loads [dict get $tables $kind]]
            }
            append text "      }\n"
        }
        append text "    }\n"
    }
    foreach pin [dict get $result inputs] {
        set capacitance [dict get $data capacitance $pin]
        append text "    pin ($pin) {\n"
        append text "      direction : \"input\";\n"
        if {$pin in $clocks} {
            append text "      clock : true;\n"
        }
        if {[dict exists $data min_period $pin]} {
            append text "      min_period : [number [dict get $data min_period $pin]];\n"
        }
        append text "      max_transition : [number [lindex $transitions end]];\n"
        append text "      capacitance : [number [dict get $capacitance capacitance]];\n"
        append text "      rise_capacitance : [number [dict get $capacitance rise]];\n"
        append text "      fall_capacitance : [number [dict get $capacitance fall]];\n"

        # The clock's fall and a code input's edges switch no output, so
        # their energy is the pin's own
        foreach arc [dict get $data arcs] {
            if {[dict get $arc related] eq $pin && [dict get $arc sense] eq "rising_edge"} {
                append text "      internal_power () {\n"
                append text [table_1d 8 fall_power clock_energy_[llength $transitions] $transitions \
                    [dict get $arc tables clock_fall_power]]
                append text "      }\n"
                break
            }
        }
        if {[dict exists $data pin_power $pin]} {
            dict for {condition pair} [dict get $data pin_power $pin] {
                append text "      internal_power () {\n"
                if {$condition ne ""} {
                    append text "        when : \"$condition\";\n"
                }
                foreach kind {rise_power fall_power} value $pair {
                    append text "        $kind (scalar) {\n          values (\"[number $value]\");\n        }\n"
                }
                append text "      }\n"
            }
        }
        append text "    }\n"
    }
    append text "  }\n"
    return $text
}

proc liberty::library_text {corner results sizes} {
    variable generator
    variable library_prefix
    set vdd [corners::get $corner vdd]
    set temp [corners::get $corner temp]
    set name ${library_prefix}_$corner
    set text "/* Generated by $generator from the results of char/char.tcl at $corner. Do not edit. */\n"
    append text "library ($name) {\n"
    append text "  comment : \"vultar double-height BiCMOS cells for ihp-sg13g2, characterised on extracted netlists\";\n"
    foreach line {
        {delay_model : table_lookup;}
        {capacitive_load_unit (1,pf);}
        {current_unit : "1uA";}
        {leakage_power_unit : "1pW";}
        {pulling_resistance_unit : "1kohm";}
        {time_unit : "1ns";}
        {voltage_unit : "1V";}
        {default_cell_leakage_power : 0;}
        {default_fanout_load : 1;}
        {default_inout_pin_cap : 0.006;}
        {default_input_pin_cap : 0.006;}
        {default_leakage_power_density : 0;}
        {default_output_pin_cap : 0;}
        {input_threshold_pct_fall : 50;}
        {input_threshold_pct_rise : 50;}
        {output_threshold_pct_fall : 50;}
        {output_threshold_pct_rise : 50;}
        {slew_derate_from_library : 1;}
        {slew_lower_threshold_pct_fall : 20;}
        {slew_lower_threshold_pct_rise : 20;}
        {slew_upper_threshold_pct_fall : 80;}
        {slew_upper_threshold_pct_rise : 80;}
        {nom_process : 1;}
    } {
        append text "  $line\n"
    }
    append text "  nom_temperature : [number $temp];\n"
    append text "  nom_voltage : [number $vdd];\n"
    append text "  operating_conditions ($name) {\n    process : 1;\n    temperature : [number $temp];\n    voltage : [number $vdd];\n  }\n"
    append text "  default_operating_conditions : $name;\n"
    variable supply_attributes
    foreach {attribute kind} $supply_attributes {
        append text "  define ($attribute, timing, string);\n"
    }

    set templates {}
    foreach result $results {
        set transitions [dict get $result transitions]
        set loads [dict get $result loads]
        set size [llength $transitions]x[llength $loads]
        if {$size in $templates} {
            continue
        }
        lappend templates $size
        foreach {kind template variable} {lu_table_template delay input_net_transition power_lut_template energy input_transition_time} {
            append text "  $kind (${template}_$size) {\n"
            append text "    variable_1 : $variable;\n"
            append text "    variable_2 : total_output_net_capacitance;\n"
            append text "    index_1 ([index $transitions]);\n"
            append text "    index_2 ([index $loads]);\n"
            append text "  }\n"
        }
    }
    foreach result $results {
        set transitions [dict get $result transitions]
        set template clock_energy_[llength $transitions]
        if {![dict exists $result registers] || [dict size [dict get $result registers]] == 0 || $template in $templates} {
            continue
        }
        lappend templates $template
        append text "  power_lut_template ($template) {\n"
        append text "    variable_1 : input_transition_time;\n"
        append text "    index_1 ([index $transitions]);\n"
        append text "  }\n"
    }
    foreach result $results {
        set cell [dict get $result cell]
        if {![dict exists $result corners $corner]} {
            fail "$cell was not characterised at $corner"
        }
        if {![dict exists $sizes $cell]} {
            fail "the LEF has no SIZE for $cell, so its area is unknown"
        }
        lassign [dict get $sizes $cell] width height
        append text [cell_text $result $corner [expr {$width * $height}]]
    }
    append text "}\n"
    return $text
}

# SUPPLY FIGURES

proc liberty::supply_text {corner results} {
    variable generator
    set text "# Generated by $generator from the results of char/char.tcl at $corner. Do not edit.\n"
    append text "cell,pin,related_pin,when,output_edge,transition_ns,load_pf,delay_ns,slew_ns,ipeak_vdd_ma,ipeak_vss_ma,charge_vdd_fc,ic_peak_ma\n"
    foreach result $results {
        if {![dict exists $result corners $corner]} {
            fail "[dict get $result cell] was not characterised at $corner"
        }
        foreach arc [dict get $result corners $corner arcs] {
            foreach row [dict get $arc supply] {
                set fields [list [dict get $result cell] [dict get $arc output] [dict get $arc related] [dict get $row when] \
                    [dict get $row edge] [number [dict get $row transition]] [number [dict get $row load]]]
                foreach key {delay slew ivdd ivss charge ic} {
                    lappend fields [format %.5g [dict get $row $key]]
                }
                append text [join $fields ,]\n
            }
        }
    }
    return $text
}

# Settled output levels of every corner, from the DC runs of each input state,
# or for a clocked cell the transient runs with each register empty and set
proc liberty::levels_text {results} {
    variable generator
    set text "# Generated by $generator from the results of char/char.tcl. Do not edit.\n"
    append text "cell,pin,corner,low_v,high_v,reduced_swing\n"
    foreach result $results {
        if {![dict exists $result levels]} {
            fail "the result of [dict get $result cell] holds no settled levels"
        }
        dict for {corner swing} [dict get $result levels] {
            dict for {pin levels} $swing {
                lassign $levels low high reduced
                append text [join [list [dict get $result cell] $pin $corner [format %.4g $low] [format %.4g $high] \
                    [expr {$reduced ? "yes" : "no"}]] ,]\n
            }
        }
    }
    return $text
}

# VERILOG

proc liberty::verilog_expression {function} {
    return [string map {! ~ * & + |} $function]
}

# Typical delays of each arc of one output as {related {rise fall}}, read
# back from the Liberty file
proc liberty::specify_delays {path cell output} {
    variable specify_transition_index
    variable specify_load_index
    set outputs [liberty::read $path $cell]
    if {![dict exists $outputs $output]} {
        fail "$cell has no output $output in $path"
    }
    set delays {}
    foreach arc [dict get $outputs $output arcs] {
        set related [dict get $arc related_pin]
        if {[dict get $arc timing_type] eq "rising_edge"} {
            set related "posedge $related"
        }
        set pair {}
        foreach kind {cell_rise cell_fall} {
            if {![dict exists $arc $kind]} {
                continue
            }
            set value [lindex [dict get $arc $kind] $specify_transition_index $specify_load_index]
            if {$value eq ""} {
                fail "$kind of $cell has no number at row $specify_transition_index, column $specify_load_index"
            }
            lappend pair $value
        }
        if {[dict exists $delays $related]} {
            set pair [lmap old [dict get $delays $related] new $pair {expr {max($old, $new)}}]
        }
        dict set delays $related $pair
    }
    if {[dict size $delays] == 0} {
        fail "$cell has no timing group in $path"
    }
    return $delays
}

proc liberty::verilog_text {cell description liberty_path} {
    set liberty_name [file tail $liberty_path]
    variable generator
    set inputs [dict get $description inputs]
    set outputs [dict get $description outputs]
    set text "// Generated by $generator from $liberty_name. Do not edit.\n"
    append text "// [dict get $description summary]\n"
    append text "`timescale 1ns / 1ps\n`celldefine\n"
    append text "module $cell ([join [concat $outputs $inputs] {, }]);\n"
    foreach pin $outputs {
        append text "    output $pin;\n"
    }
    foreach pin $inputs {
        append text "    input $pin;\n"
    }
    append text "\n"
    set registers [expr {[dict exists $description registers] ? [dict get $description registers] : {}}]
    set held [expr {[dict exists $description held] ? [dict get $description held] : ""}]
    if {[dict size $registers]} {
        foreach register [dict keys $registers] {
            append text "    reg $register = 1'b0;\n"
        }
        dict for {pin function} [dict get $description internal] {
            if {$pin eq $held} {
                append text "    reg $pin = 1'b0;\n"
            } else {
                append text "    wire $pin = [verilog_expression $function];\n"
            }
        }
        if {$held ne ""} {
            if {![dict exists $description internal $held]} {
                fail "$cell holds $held, which is no internal pin"
            }
            set periods [liberty::min_periods $liberty_path $cell]
            set window 0.0
            foreach item [dict values $registers] {
                set clock [dict get $item clock]
                if {![dict exists $periods $clock]} {
                    fail "the clock $clock of $cell has no min_period in $liberty_path"
                }
                set window [expr {max($window, [dict get $periods $clock])}]
            }
            append text "    parameter real RESET_WINDOW = [number $window];\n"
            append text "\n    // $held holds for the least clock period of the Liberty, in ns, after\n"
            append text "    // the edge that sets it, and the cell loses a clock edge inside it\n"
            append text "    always @(posedge ([verilog_expression [dict get $description internal $held]])) begin\n"
            append text "        $held = 1'b1;\n"
            append text "        #(RESET_WINDOW) $held = 1'b0;\n"
            append text "    end\n"
        }
        dict for {register item} $registers {
            set clear [dict get $item clear]
            append text "\n    always @(posedge [dict get $item clock] or posedge $clear)\n"
            append text "        if ($clear) $register <= 1'b0;\n"
            append text "        else $register <= 1'b[dict get $item next];\n"
        }
        append text "\n"
    }
    foreach pin $outputs {
        append text "    assign $pin = [verilog_expression [dict get $description functions $pin]];\n"
    }
    append text "\n    specify\n"
    foreach pin $outputs {
        dict for {related delays} [specify_delays $liberty_path $cell $pin] {
            set values [join [lmap value $delays {number $value}] {, }]
            if {[string match "posedge *" $related]} {
                append text "        ($related => ($pin +: 1'b1)) = ($values);\n"
            } else {
                append text "        ($related => $pin) = ($values);\n"
            }
        }
    }
    append text "    endspecify\nendmodule\n`endcelldefine\n"
    return $text
}

# FILES

proc liberty::write {path text} {
    file mkdir [file dirname $path]
    set partial $path.part
    set handle [open $partial w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $partial $path
}

proc liberty::output_path {arguments} {
    switch -- [lindex $arguments 0] {
        lib {return [lindex $arguments 3]}
        supply {return [lindex $arguments 2]}
        levels {return [lindex $arguments 1]}
        verilog {return [lindex $arguments 3]}
    }
    return ""
}

proc liberty::main {arguments} {
    set usage "usage: liberty.tcl lib CORNER LEF OUT RESULT... | supply CORNER OUT RESULT... | levels OUT RESULT... | verilog CELL LIBERTY OUT"
    set arguments [lassign $arguments mode]
    corners::load [file join [file dirname $::char_folder] signoff vultar.limits.toml]
    switch -- $mode {
        lib {
            set results [lassign $arguments corner lef out]
            if {$out eq "" || [llength $results] == 0} {
                fail $usage
            }
            corners::get $corner vdd
            set loaded [lmap path $results {char::read_result $path}]
            write $out [library_text $corner $loaded [lef_sizes $lef]]
        }
        supply {
            set results [lassign $arguments corner out]
            if {$out eq "" || [llength $results] == 0} {
                fail $usage
            }
            corners::get $corner vdd
            write $out [supply_text $corner [lmap path $results {char::read_result $path}]]
        }
        levels {
            set results [lassign $arguments out]
            if {$out eq "" || [llength $results] == 0} {
                fail $usage
            }
            write $out [levels_text [lmap path $results {char::read_result $path}]]
        }
        verilog {
            lassign $arguments cell source out
            if {$out eq ""} {
                fail $usage
            }
            if {![dict exists $cells::library $cell]} {
                fail "$cell is not in char/cells.tcl"
            }
            set description [dict get $cells::library $cell]
            write $out [verilog_text $cell $description $source]
        }
        default {
            fail $usage
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "liberty.tcl"} {
    if {[catch {liberty::main $argv} message]} {
        set out [liberty::output_path $argv]
        if {$out ne ""} {
            file delete -force $out $out.part
        }
        puts stderr $message
        exit 1
    }
}
