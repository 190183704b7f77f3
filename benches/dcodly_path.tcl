namespace eval path {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable stages {tdc1 tdc2 dco1 dco2 binv}
    variable edges {first rise fall fall next rise}     ;# deck's edge and OpenSTA's input edge
    variable gap 3000.0                 ;# ps between the input edges of the deck
    variable share 0.05                 ;# of the ngspice delay
    variable floor 2.0                  ;# ps
    variable input_transition 0.05      ;# ns, 20% to 80%, as in the deck
    variable output_load 0.1            ;# pF
    variable outputs {path.v path.sta sta.log}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Instance, cell and pins of each stage in path order; D0 to D2 are tied high
    variable netlist {
        driver sg13g2_buf_2 {A path_in X n1}
        tdc1 vultar_tdcdly_1 {A n1 Y n2}
        tdc2 vultar_tdcdly_1 {A n2 Y n3}
        dco1 vultar_dcodly_1 {A n3 D0 1'b1 D1 1'b1 D2 1'b1 Y n4}
        dco2 vultar_dcodly_1 {A n4 D0 1'b1 D1 1'b1 D2 1'b1 Y n5}
        binv vultar_binv_1 {A n5 Y n6}
        last sg13g2_inv_1 {A n6 Y path_out}
    }
}

proc path::fail {message} {
    error $message
}

# NGSPICE FIGURES
# The deck prints STAGE_EDGE_ps = value for each vultar stage, and the whole
# path as the stage `path`. Returns a dict of stage and edge to ps.

proc path::ngspice_delays {log} {
    variable stages
    variable edges
    variable gap
    variable number_pattern
    set found [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*(\w+)_(first|fall|next)_ps\s*=\s*(.*?)\s*$} $line all stage edge value]} {
            continue
        }
        if {$stage ni [concat $stages path]} {
            continue
        }
        if {![regexp $number_pattern $value]} {
            fail "the ngspice figure ${stage}_${edge}_ps is unreadable: [string trim $line]"
        }
        if {[dict exists $found $stage $edge]} {
            fail "the ngspice figure ${stage}_${edge}_ps is printed twice"
        }
        dict set found $stage $edge $value
    }
    foreach stage [concat $stages path] {
        foreach {edge direction} $edges {
            if {![dict exists $found $stage $edge]} {
                fail "the ngspice figure ${stage}_${edge}_ps is missing"
            }
        }
    }
    foreach {edge direction} $edges {
        set total [dict get $found path $edge]
        if {$total <= 0 || $total >= $gap} {
            fail "the path took $total ps on the $edge edge, outside the window of $gap ps, so its stages did not settle"
        }
    }
    return $found
}

# OPENSTA

proc path::verilog {} {
    variable netlist
    set text "module dcodly_path (path_in, path_out);\n  input path_in;\n  output path_out;\n"
    append text "  wire n1, n2, n3, n4, n5, n6;\n"
    foreach {instance cell pins} $netlist {
        set connections [lmap {pin net} $pins {string cat . $pin ( $net )}]
        append text "  $cell $instance ([join $connections {, }]);\n"
    }
    append text "endmodule\n"
    return $text
}

# Each vultar stage's input and output arrival on the path from a rising and
# from a falling input, one line each: arrival rise|fall PIN NS
proc path::script {libraries verilog} {
    variable input_transition
    variable output_load
    set text ""
    foreach library $libraries {
        append text "read_liberty [file normalize $library]\n"
    }
    append text "read_verilog [file normalize $verilog]\nlink_design dcodly_path\n"
    append text "set_cmd_units -time ns -capacitance pF\n"
    append text "set_input_transition $input_transition \[get_ports path_in\]\n"
    append text "set_load $output_load \[get_ports path_out\]\n"
    append text "foreach edge {rise fall} {\n"
    append text "  set ends \[find_timing_paths -unconstrained -\${edge}_from \[get_ports path_in\]\]\n"
    append text "  puts \"paths \$edge \[llength \$ends\]\"\n"
    append text "  foreach end \$ends {\n"
    append text "    foreach point \[get_property \$end points\] {\n"
    append text "      puts \"arrival \$edge \[get_full_name \[get_property \$point pin\]\] \[get_property \$point arrival\]\"\n"
    append text "    }\n  }\n}\n"
    append text "puts \"end of report\"\n"
    return $text
}

# Each vultar stage's delay in ps from OpenSTA's output, as a dict of stage
# and rise or fall of the path's input
proc path::sta_delays {output} {
    variable stages
    variable number_pattern
    set arrivals [dict create]
    set counts [dict create]
    set ended 0
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^(Warning|Error)} $line]} {
            fail "OpenSTA: $line"
        }
        if {[string match "paths *" $line]} {
            if {![regexp {^paths (rise|fall) (\d+)$} $line all edge count]} {
                fail "unreadable OpenSTA line '$line'"
            }
            dict set counts $edge $count
        } elseif {[string match "arrival *" $line]} {
            if {![regexp {^arrival (rise|fall) (\S+) (\S+)$} $line all edge pin value] || ![regexp $number_pattern $value]} {
                fail "unreadable OpenSTA line '$line'"
            }
            if {[dict exists $arrivals $edge $pin]} {
                fail "OpenSTA gave two arrivals at $pin on the path from a $edge"
            }
            dict set arrivals $edge $pin $value
        } elseif {$line eq "end of report"} {
            set ended 1
        }
    }
    if {!$ended} {
        fail "the OpenSTA report ended early"
    }
    set delays [dict create]
    foreach edge {rise fall} {
        if {![dict exists $counts $edge] || [dict get $counts $edge] != 1} {
            fail "OpenSTA found [expr {[dict exists $counts $edge] ? [dict get $counts $edge] : "no"}] paths from a $edge of path_in, not one"
        }
        foreach stage $stages {
            foreach pin {A Y} {
                if {![dict exists $arrivals $edge $stage/$pin]} {
                    fail "OpenSTA gave no arrival at $stage/$pin on the path from a $edge"
                }
            }
            dict set delays $stage $edge \
                [expr {1e3 * ([dict get $arrivals $edge $stage/Y] - [dict get $arrivals $edge $stage/A])}]
        }
    }
    return $delays
}

# COMPARISON
# OpenSTA's delay over the ngspice delay less its bound of 5% or 2 ps, so
# that under 1 times the stage faster than the bound allows

proc path::margin {sta ngspice} {
    variable share
    variable floor
    set denominator [expr {$ngspice - max($share * $ngspice, $floor)}]
    if {$denominator <= 0} {
        fail "the ngspice delay of $ngspice ps leaves no room under its bound of 5% or 2 ps"
    }
    return [expr {$sta / $denominator}]
}

proc path::least {values} {
    if {![llength $values]} {
        fail "no margin to take the least of"
    }
    set best [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value < $best} {
            set best $value
        }
    }
    return $best
}

proc path::figures {ngspice sta} {
    variable stages
    variable edges
    set figures {}
    set margins {}
    foreach stage $stages {
        foreach {edge direction} $edges {
            set simulated [dict get $ngspice $stage $edge]
            set timed [dict get $sta $stage $direction]
            set margin [margin $timed $simulated]
            lappend margins $margin
            lappend figures ${stage}_${edge}_ngspice_ps $simulated ${stage}_${edge}_sta_ps $timed ${stage}_${edge}_margin $margin
        }
    }
    return [concat [list sta_margin [least $margins]] $figures]
}

# MAIN

proc path::read_log {path} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc path::libraries {corner} {
    variable root
    set kit [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set libraries [list [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_$corner.lib] \
        [file join $root build lib vultar_$corner.lib]]
    foreach library $libraries {
        if {![file readable $library]} {
            fail "$library is missing"
        }
    }
    return $libraries
}

proc path::main {} {
    variable outputs
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set ngspice [ngspice_delays [read_log [file join $folder run.log]]]
    set libraries [libraries $::env(SIGNOFF_CORNER)]
    if {[auto_execok sta] eq ""} {
        fail "sta (OpenSTA) is not on PATH"
    }

    # OPENSTA RUN
    lassign [lmap name $outputs {file join $folder $name}] verilog script log
    if {[catch {
        foreach {path text} [list $verilog [verilog] $script [script $libraries $verilog]] {
            set handle [open $path w]
            puts -nonewline $handle $text
            close $handle
        }
        if {[catch {exec sta -no_init -exit $script </dev/null 2>@1} output]} {
            set lines [split [string trim $output] \n]
            set first [lsearch -inline -regexp $lines {^(Error|Warning)}]
            fail "OpenSTA failed: [expr {$first eq "" ? [lindex $lines end] : $first}]"
        }
        set handle [open $log w]
        puts -nonewline $handle $output
        close $handle
        set figures [figures $ngspice [sta_delays $output]]
    } message options]} {
        file delete -force $verilog $script $log
        return -options $options $message
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {path::main} figures]} {
        puts stderr "dcodly_path: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
