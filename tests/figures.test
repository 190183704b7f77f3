package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc cells figures.tcl]

proc sim_line {corner args} {
    set values [dict create q1_top_v 0.5 q2_bottom_v 0.01 q1_vce_max_v 1.2 q2_vce_max_v 1.2 \
        q1_veb_rev_v 0.02 q2_veb_rev_v 0.04 q1_ic_ma 1.0 q2_ic_ma 2.0]
    foreach {name value} $args {
        dict set values $name $value
    }
    set pairs {}
    dict for {name value} $values {
        lappend pairs $name=$value
    }
    return "binv_swing $corner: [join $pairs {, }]"
}

proc table_for {args} {
    set results [dict create]
    foreach corner $figures::corners {
        dict set results $corner [figures::parse [sim_line $corner {*}$args] binv_swing $corner]
    }
    return [figures::table vultar_binv_1 binv_swing $results]
}

# PARSING
test parse-1 {one corner's figures are read} -body {
    set text "row binv_q1_vce, met\n[sim_line typ_1p20V_25C q1_top_v 0.486]\nNot a sign-off."
    dict get [figures::parse $text binv_swing typ_1p20V_25C] q1_top_v
} -result 0.486

test parse-2 {a missing corner line fails} -body {
    figures::parse [sim_line slow_1p08V_125C] binv_swing typ_1p20V_25C
} -returnCodes error -match glob -result {*no result line*}

test parse-3 {two lines for one corner fail} -body {
    set line [sim_line typ_1p20V_25C]
    figures::parse "$line\n$line" binv_swing typ_1p20V_25C
} -returnCodes error -match glob -result {*two result lines*}

test parse-4 {a garbled value fails} -body {
    figures::parse [sim_line typ_1p20V_25C q1_top_v 0.4.8] binv_swing typ_1p20V_25C
} -returnCodes error -match glob -result {*unreadable figure 'q1_top_v=0.4.8'*}

test parse-5 {a missing figure fails} -body {
    figures::parse "binv_swing typ_1p20V_25C: q1_top_v=0.5" binv_swing typ_1p20V_25C
} -returnCodes error -match glob -result {*printed no q2_bottom_v*}

test parse-6 {a truncated line fails} -body {
    figures::parse "binv_swing typ_1p20V_25C: q1_top_v=" binv_swing typ_1p20V_25C
} -returnCodes error -match glob -result {*unreadable figure*}

# WORST OF Q1 AND Q2
test table-1 {the larger VCE is taken when Q1 has it} -body {
    table_for q1_vce_max_v 1.31 q2_vce_max_v 1.22
} -match glob -result {*- 1.310*- 0.090*}

test table-2 {the larger VCE is taken when Q2 has it} -body {
    table_for q1_vce_max_v 1.22 q2_vce_max_v 1.31
} -match glob -result {*- 1.310*- 0.090*}

test table-3 {the larger reverse VEB is taken in either order} -body {
    list [string match {*- 0.250*} [table_for q1_veb_rev_v 0.25 q2_veb_rev_v 0.05]] \
        [string match {*- 0.250*} [table_for q1_veb_rev_v 0.05 q2_veb_rev_v 0.25]]
} -result {1 1}

test table-4 {the margin is taken to BVCEO of 1.4 V} -body {
    table_for q1_vce_max_v 1.0 q2_vce_max_v 1.0
} -match glob -result {*- 1.000*- 0.400*}

# MAIN
test main-1 {a failed simulation leaves no output} -setup {
    set out [file join $root build tests figures_bad.rst]
    file mkdir [file dirname $out]
    file delete -force $out
} -body {
    set code [catch {exec tclsh [file join $root doc cells figures.tcl] vultar_binv_1 nobench $out 2>@1} message]
    list $code [file exists $out] [string match {*figures: signoff sim nobench*} $message]
} -result {1 0 1}

# SUPPLY TABLE
proc supply_line {corner args} {
    set values [dict create ipeak_vdd_ma 1.1 ipeak_vss_ma 1.8 droop_mv 11 bounce_mv 18 q1_ic_ma 0.8 q2_ic_ma 1.9 \
        worst_transition_ns 0.4606 charge_rise_fc 37.6 charge_fall_fc 21.1 buf8_ipeak_vdd_ma 1.49 \
        buf8_ipeak_vss_ma 1.58 buf8_droop_mv 14.9 buf8_bounce_mv 15.8 buf16_ipeak_vdd_ma 2.58 \
        buf16_ipeak_vss_ma 2.57 buf16_droop_mv 25.8 buf16_bounce_mv 25.7]
    foreach {name value} $args {
        if {$value eq "-"} {
            dict unset values $name
        } else {
            dict set values $name $value
        }
    }
    set pairs {}
    dict for {name value} $values {
        lappend pairs $name=$value
    }
    return "supply_binv $corner: [join $pairs {, }]"
}

test supply-1 {a supply line without a kit buffer's figure fails} -body {
    figures::parse [supply_line typ_1p20V_25C buf16_bounce_mv -] supply_binv typ_1p20V_25C
} -returnCodes error -result {figures: supply_binv at typ_1p20V_25C printed no buf16_bounce_mv}

test supply-2 {VDD comes before VSS and the cell, buf_8 and buf_16 keep their columns} -body {
    set results [dict create]
    foreach corner $figures::corners {
        dict set results $corner [figures::parse [supply_line $corner ipeak_vdd_ma 1.234 ipeak_vss_ma 5.678 \
            buf8_ipeak_vdd_ma 2.5 buf16_ipeak_vdd_ma 4.5] supply_binv $corner]
    }
    set lines [split [figures::supply_table vultar_binv_1 supply_binv $results 0.0761] \n]
    set first [lsearch -exact $lines "   * - typ_1p20V_25C"]
    list [lindex $lines [expr {$first + 2}]] [lindex $lines [expr {$first + 5}]] [lindex $lines [expr {$first + 6}]] \
        [string match {*76.1 fF*} [join $lines]]
} -result {{     - 1.23, 5.68} {     - 2.50, 1.58} {     - 4.50, 2.57} 1}

# PLAIN TABLES
proc plain_line {bench corner values} {
    set pairs {}
    dict for {name value} $values {
        lappend pairs $name=$value
    }
    return "$bench $corner: [join $pairs {, }]"
}

test plain-1 {each corner's row holds the bench's columns in order} -body {
    set results [dict create]
    foreach corner $figures::corners {
        dict set results $corner [figures::parse [plain_line tdc_edges $corner {fall_ps 74.71 rise_ps 73.86 mismatch_pct 1.147}] \
            tdc_edges $corner]
    }
    set lines [split [figures::plain_table tdc_edges $results] \n]
    set first [lsearch -exact $lines "   * - typ_1p20V_25C"]
    lrange $lines [expr {$first + 1}] [expr {$first + 3}]
} -result {{     - 73.86} {     - 74.71} {     - 1.15}}

test plain-2 {a bench line without one of its columns fails} -body {
    figures::parse [plain_line pfd_dead_zone typ_1p20V_25C {up_level_pct 98 dn_level_pct 98 reset_ps 978 \
        dead_zone_ps 0.05 lead_gain 1.07}] pfd_dead_zone typ_1p20V_25C
} -returnCodes error -result {figures: pfd_dead_zone at typ_1p20V_25C printed no lag_gain}

test log-1 {a plain bench's figures are read from the lines of its log, between other output} -body {
    set log "Circuit: tdc\nrise                =  7.386e-11 targ=  1.1e-09 trig=  1.0e-09\nrise_ps             =  7.386000e+01\n"
    append log "fall_ps = 74.71\nmismatch_pct        =  1.147000e+00\nNote: done\n"
    figures::log_values $log tdc_edges typ_1p20V_25C
} -result {rise_ps 7.386000e+01 fall_ps 74.71 mismatch_pct 1.147000e+00}

test log-2 {a figure missing from the log fails, and one printed twice too} -body {
    list [catch {figures::log_values "rise_ps = 73.86\nfall_ps = 74.71\n" tdc_edges typ_1p20V_25C} message] $message \
        [catch {figures::log_values "rise_ps = 73.86\nrise_ps = 73.9\nfall_ps = 74.71\nmismatch_pct = 1\n" \
            tdc_edges typ_1p20V_25C} message] $message
} -result {1 {figures: tdc_edges at typ_1p20V_25C printed no mismatch_pct} 1 {figures: tdc_edges at typ_1p20V_25C printed rise_ps more than once}}

test log-3 {a garbled figure in the log fails} -body {
    figures::log_values "rise_ps = 73.8.6\nfall_ps = 74.71\nmismatch_pct = 1\n" tdc_edges typ_1p20V_25C
} -returnCodes error -result {figures: unreadable figure 'rise_ps = 73.8.6' for tdc_edges at typ_1p20V_25C}

cleanupTests
