# Writes the bipolar and supply figures of a cell's datasheet from `signoff sim` runs of its benches.
# Usage: tclsh doc/cells/figures.tcl CELL BENCH OUT

namespace eval figures {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable corners {}
    variable needed {q1_top_v q2_bottom_v q1_vce_max_v q2_vce_max_v q1_veb_rev_v q2_veb_rev_v q1_ic_ma q2_ic_ma}
    variable supply_needed {ipeak_vdd_ma ipeak_vss_ma droop_mv bounce_mv q1_ic_ma q2_ic_ma worst_transition_ns
        charge_rise_fc charge_fall_fc buf8_ipeak_vdd_ma buf8_ipeak_vss_ma buf8_droop_mv buf8_bounce_mv
        buf16_ipeak_vdd_ma buf16_ipeak_vss_ma buf16_droop_mv buf16_bounce_mv}
    variable liberty build/lib/vultar_typ_1p20V_25C.lib

    # Supply figures of a cell with one output
    variable one_output {ipeak_vdd_ma "Peak VDD current (mA)" %.2f ipeak_vss_ma "Peak VSS current (mA)" %.2f
        droop_mv "Droop (mV)" %.1f bounce_mv "Bounce (mV)" %.1f
        charge_rise_fc "Charge from VDD unloaded, Y rise (fC)" %.1f charge_fall_fc "Y fall (fC)" %.1f}

    # Benches of the MOS-only cells: a caption and the columns, each a
    # figure, its heading and its format, or the name of a column list above
    variable plain {
        quiescent_tdcdly {
            caption "Quiescent current of vultar_tdcdly_1 (bench benches/quiescent_tdcdly.sp, the largest over both input states)"
            columns {iq_worst_ua "Supply current (uA)" %.3g}
        }
        quiescent_dcodly {
            caption "Quiescent current of vultar_dcodly_1 (bench benches/quiescent_dcodly.sp, the largest over every input state)"
            columns {iq_worst_ua "Supply current (uA)" %.3g}
        }
        quiescent_pfd {
            caption "Quiescent current of vultar_pfd_1 (bench benches/quiescent_pfd.sp, the largest over every held state)"
            columns {iq_worst_ua "Supply current (uA)" %.3g}
        }
        tdc_edges {
            caption "Delays of vultar_tdcdly_1 (bench benches/tdc_edges.sp, the middle of five in a line, each loaded by the next and by the D input of a sg13g2_dfrbp_1)"
            columns {rise_ps "Rise delay (ps)" %.2f fall_ps "Fall delay (ps)" %.2f
                mismatch_pct "Difference, share of the mean (%)" %.2f}
        }
        dco_codes {
            caption "Delay steps of vultar_dcodly_1 (bench benches/dco_codes.sp, driven by and loading a vultar_dcodly_1 at the same code)"
            columns {rise_d000_ps "Rise at 000 (ps)" %.1f rise_d111_ps "Rise at 111 (ps)" %.1f
                fall_d000_ps "Fall at 000 (ps)" %.1f fall_d111_ps "Fall at 111 (ps)" %.1f
                least_step_ps "Least step, both edges (ps)" %.2f range_ps "Range of the slower-tuning edge (ps)" %.2f}
        }
        pfd_dead_zone {
            caption "Dead zone of vultar_pfd_1 (bench benches/pfd_dead_zone.sp, 300 fF on UP and DN, 20 ps edges)"
            columns {up_level_pct "UP peak at zero error (% of VDD)" %.1f dn_level_pct "DN peak at zero error (% of VDD)" %.1f
                reset_ps "UP width at zero error (ps)" %.0f dead_zone_ps "UP less DN width at zero error (ps)" %.2f
                lead_gain "Gain, REF leading by 5 ps" %.3f lag_gain "Gain, REF lagging by 5 ps" %.3f}
        }
        pfd_window {
            caption "Reset window of vultar_pfd_1 (bench benches/pfd_window.tcl, 300 fF on UP and DN, REF and FB through sg13g2_inv_1 and sg13g2_buf_4)"
            columns {pair_gap_ns "Least gap, pair (ns)" %.2f fb_gap_ns "Least gap after FB (ns)" %.2f
                window_ns "Window (ns)" %.2f max_frequency_mhz "Highest REF and FB frequency (MHz)" %.0f
                model_pair_gap_ns "Least gap the model counts, pair (ns)" %.2f
                lost_edges "Edges the model counts and the cell loses" %.0f}
        }
        supply_tdcdly {
            caption "Supply figures of vultar_tdcdly_1 (bench benches/supply.tcl, 300 fF, 10 ohm in each supply lead, worst of the grid's input transitions)"
            columns one_output
        }
        supply_dcodly {
            caption "Supply figures of vultar_dcodly_1 (bench benches/supply.tcl, 300 fF, codes 000 and 111, 10 ohm in each supply lead, worst of the grid's input transitions)"
            columns one_output
        }
        supply_pfd {
            caption "Supply figures of vultar_pfd_1 (bench benches/supply.tcl, 300 fF on UP and DN, REF and FB in both orders, 10 ohm in each supply lead, worst of the grid's input transitions)"
            columns {ipeak_vdd_ma "Peak VDD current (mA)" %.2f ipeak_vss_ma "Peak VSS current (mA)" %.2f
                droop_mv "Droop (mV)" %.1f bounce_mv "Bounce (mV)" %.1f
                charge_rise_fc "Charge from VDD unloaded, an output rising (fC)" %.1f
                charge_fall_fc "Both falling (fC)" %.1f}
        }
    }

    # Breakdown limits of npn13G2, process specification section 3.1 (minimum values)
    variable bvceo 1.4
    variable bvebo 1.0
}

# CORNERS
source [file join $figures::root char corners.tcl]
corners::load [file join $figures::root signoff vultar.limits.toml]
set figures::corners [corners::names]

# PARSING

# Figures of one corner from the line "BENCH CORNER: name=value, ..." of signoff sim
# Columns of a plain bench, each figure with its heading and format
proc figures::columns {bench} {
    variable plain
    set columns [dict get $plain $bench columns]
    if {[llength $columns] == 1} {
        variable $columns
        set columns [set $columns]
    }
    return $columns
}

proc figures::parse {text bench corner} {
    variable needed
    variable supply_needed
    variable plain
    if {[dict exists $plain $bench]} {
        set expected [lmap {figure heading format} [columns $bench] {set figure}]
    } else {
        set expected [expr {[string match supply_* $bench] ? $supply_needed : $needed}]
    }
    set found ""
    foreach line [split $text \n] {
        if {[string match "$bench $corner: *" $line]} {
            if {$found ne ""} {
                error "figures: two result lines for $bench at $corner"
            }
            set found [string range $line [string length "$bench $corner: "] end]
        }
    }
    if {$found eq ""} {
        error "figures: no result line for $bench at $corner"
    }
    set values [dict create]
    foreach pair [split $found ,] {
        set pair [string trim $pair]
        if {![regexp {^(\w+)=(\S+)$} $pair all name value] || ![string is double -strict $value]} {
            error "figures: unreadable figure '$pair' for $bench at $corner"
        }
        dict set values $name $value
    }
    foreach name $expected {
        if {![dict exists $values $name]} {
            error "figures: $bench at $corner printed no $name"
        }
    }
    return $values
}

# TABLE

proc figures::table {cell bench results} {
    variable corners
    variable bvceo
    variable bvebo
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set text ".. Generated by doc/cells/figures.tcl from signoff sim signoff/vultar.toml $bench\n"
    append text ".. at each corner, run on $date. Do not edit.\n\n"
    append text ".. list-table:: Bipolar figures of $cell (bench benches/$bench.sp, 1 pF, 100 ps input)\n"
    append text "   :header-rows: 1\n\n"
    append text "   * - Corner\n     - Q1 conducts up to Y (V)\n     - Q2 conducts down to Y (V)\n"
    append text "     - Largest VCE (V)\n     - VCE margin to BVCEO (V)\n     - Largest reverse VEB (V)\n"
    append text "     - Peak IC of Q1, Q2 (mA)\n"
    foreach corner $corners {
        set values [dict get $results $corner]
        set vce [expr {max([dict get $values q1_vce_max_v], [dict get $values q2_vce_max_v])}]
        set veb [expr {max([dict get $values q1_veb_rev_v], [dict get $values q2_veb_rev_v])}]
        append text "   * - $corner\n"
        append text [format "     - %.3f\n" [dict get $values q1_top_v]]
        append text [format "     - %.3f\n" [dict get $values q2_bottom_v]]
        append text [format "     - %.3f\n" $vce]
        append text [format "     - %.3f\n" [expr {$bvceo - $vce}]]
        append text [format "     - %.3f\n" $veb]
        append text [format "     - %.2f, %.2f\n" [dict get $values q1_ic_ma] [dict get $values q2_ic_ma]]
    }
    return $text
}

proc figures::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Figures of a plain bench from the lines "name = value" of its log
proc figures::log_values {text bench corner} {
    set values [dict create]
    foreach {figure heading format} [columns $bench] {
        set found [regexp -all -inline -line -nocase "^\\s*$figure\\s*=\\s*(\\S+)\\s*\$" $text]
        if {[llength $found] == 0} {
            error "figures: $bench at $corner printed no $figure"
        }
        if {[llength $found] > 2} {
            error "figures: $bench at $corner printed $figure more than once"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "figures: unreadable figure '$figure = $value' for $bench at $corner"
        }
        dict set values $figure $value
    }
    return $values
}

# One row per corner with the bench's columns
proc figures::plain_table {bench results} {
    variable corners
    variable plain
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set columns [columns $bench]
    set text ".. Generated by doc/cells/figures.tcl from signoff sim signoff/vultar.toml $bench\n"
    append text ".. at each corner, run on $date. Do not edit.\n\n"
    append text ".. list-table:: [dict get $plain $bench caption]\n"
    append text "   :header-rows: 1\n\n"
    append text "   * - Corner\n"
    foreach {figure heading format} $columns {
        append text "     - $heading\n"
    }
    foreach corner $corners {
        set values [dict get $results $corner]
        append text "   * - $corner\n"
        foreach {figure heading format} $columns {
            append text [format "     - $format\n" [dict get $values $figure]]
        }
    }
    return $text
}

# Supply bench: the cell beside sg13g2_buf_8 and sg13g2_buf_16 on the same bench
proc figures::supply_table {cell bench results load} {
    variable corners
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set text ".. Generated by doc/cells/figures.tcl from signoff sim signoff/vultar.toml $bench\n"
    append text ".. at each corner, run on $date. Do not edit.\n\n"
    append text ".. list-table:: Supply figures of $cell, sg13g2_buf_8 and sg13g2_buf_16 (bench benches/supply.tcl, "
    append text "[format %.4g [expr {$load * 1e3}]] fF, 10 ohm in each supply lead, worst of the grid's input transitions)\n"
    append text "   :header-rows: 1\n\n"
    append text "   * - Corner\n     - Worst input transition (ns)\n     - Peak VDD, VSS current (mA)\n"
    append text "     - Droop, bounce (mV)\n     - Peak IC of Q1, Q2 (mA)\n"
    append text "     - sg13g2_buf_8 peak VDD, VSS current (mA)\n     - sg13g2_buf_16 peak VDD, VSS current (mA)\n"
    append text "     - Charge from VDD unloaded, Y rise, Y fall (fC)\n"
    foreach corner $corners {
        set values [dict get $results $corner]
        append text "   * - $corner\n"
        append text [format "     - %.4g\n" [dict get $values worst_transition_ns]]
        foreach {first second format} {
            ipeak_vdd_ma ipeak_vss_ma %.2f droop_mv bounce_mv %.1f q1_ic_ma q2_ic_ma %.2f
            buf8_ipeak_vdd_ma buf8_ipeak_vss_ma %.2f buf16_ipeak_vdd_ma buf16_ipeak_vss_ma %.2f
            charge_rise_fc charge_fall_fc %.1f
        } {
            append text [format "     - $format, $format\n" [dict get $values $first] [dict get $values $second]]
        }
    }
    return $text
}

# MAIN

proc figures::main {arguments} {
    variable corners
    lassign $arguments cell bench out
    if {$out eq ""} {
        error "figures: usage: figures.tcl CELL BENCH OUT"
    }
    variable plain
    variable root
    set results [dict create]
    foreach corner $corners {
        if {[catch {exec signoff sim signoff/vultar.toml $bench --corner $corner 2>@1} text]} {
            error "figures: signoff sim $bench at $corner failed: $text"
        }
        if {[dict exists $plain $bench]} {
            # signoff sim prints a few figures of a line and counts the rest,
            # so they are read from the run's own log
            set folder [file join $root build signoff vultar.sim.$bench spec $bench $corner]
            set log [lindex [glob -nocomplain [file join $folder run.log] [file join $folder command.log]] 0]
            if {$log eq ""} {
                error "figures: signoff sim $bench at $corner left no log in $folder"
            }
            dict set results $corner [log_values [read_file $log] $bench $corner]
        } else {
            dict set results $corner [parse $text $bench $corner]
        }
    }
    if {[dict exists $plain $bench]} {
        set text [plain_table $bench $results]
    } elseif {[string match supply_* $bench]} {
        variable liberty
        variable root
        source [file join $root char liberty_read.tcl]
        set pins [liberty::read [file join $root $liberty] $cell]
        set text [supply_table $cell $bench $results [dict get [lindex [dict values $pins] 0] max_capacitance]]
    } else {
        set text [table $cell $bench $results]
    }
    set partial $out.part
    set handle [open $partial w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $partial $out
}

if {[info exists argv0] && [file tail $argv0] eq "figures.tcl"} {
    if {[catch {figures::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
