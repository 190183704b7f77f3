package require tcltest 2.5
namespace import ::tcltest::*

# Figures of the committed Liberty and supply CSV that sign-off does not
# simulate again, each against a hand calculation at one point: the charge
# drawn from VDD on a rising output at the greatest load is that load's
# C x VDD and some internal charge, and the internal energy of that edge is
# what the charge leaves once the load's C x VDD^2 is taken out.

set root [file dirname [file dirname [file normalize [info script]]]]
set typ_csv [file join $root reports supply_typ_1p20V_25C.csv]
set typ_lib [file join $root lib vultar_typ_1p20V_25C.lib]
set vdd 1.2

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Rows of the supply CSV of one cell, pin, related pin and output edge, as
# dicts of the columns
proc csv_rows {path cell pin related edge} {
    set lines [split [string trim [read_text $path]] \n]
    set header [split [lindex $lines 1] ,]
    set rows {}
    foreach line [lrange $lines 2 end] {
        set fields [split $line ,]
        set row [dict create]
        foreach name $header value $fields {
            dict set row $name $value
        }
        if {[dict get $row cell] eq $cell && [dict get $row pin] eq $pin && [dict get $row related_pin] eq $related
                && [dict get $row output_edge] eq $edge} {
            lappend rows $row
        }
    }
    if {[llength $rows] == 0} {
        error "no rows of $cell $related to $pin, $edge, in $path"
    }
    return $rows
}

# Charge in fC at the greatest load and the fastest transition, of the side
# state `when`, or the largest over every side state where it is empty
proc greatest_load_charge {rows {when ""}} {
    set load [tcl::mathfunc::max {*}[lmap row $rows {dict get $row load_pf}]]
    set transition [tcl::mathfunc::min {*}[lmap row $rows {dict get $row transition_ns}]]
    set charge ""
    foreach row $rows {
        if {[dict get $row load_pf] == $load && [dict get $row transition_ns] == $transition
                && ($when eq "" || [dict get $row when] eq $when)} {
            set value [dict get $row charge_vdd_fc]
            set charge [expr {$charge eq "" ? $value : max($charge, $value)}]
        }
    }
    return [list $load $charge]
}

# Ratio of the measured charge to C x VDD
proc charge_ratio {cell pin related {when ""} {load_scale 1.0}} {
    lassign [greatest_load_charge [csv_rows $::typ_csv $cell $pin $related rise] $when] load charge
    set hand [expr {$load * $load_scale * 1e3 * $::vdd}]
    return [expr {$charge / $hand}]
}

# Within 15% above the hand calculation and never below it
proc agrees {ratio} {
    return [expr {$ratio >= 1.0 && $ratio <= 1.15}]
}

# The entry of the fastest input and the greatest load of a table in the
# power group of one cell, output and related pin
proc fast_entry {cell pin related kind} {
    set text [read_text $::typ_lib]
    set start [string first "cell ($cell)" $text]
    set position [string first "pin ($pin)" $text $start]
    while {1} {
        set group [string first "internal_power ()" $text $position]
        if {$group < 0} {
            error "no internal_power of $cell/$pin related to $related"
        }
        set related_at [string first "related_pin : \"$related\";" $text $group]
        set next_group [string first "internal_power ()" $text [expr {$group + 1}]]
        if {$related_at > 0 && ($next_group < 0 || $related_at < $next_group)} {
            break
        }
        set position [expr {$group + 1}]
    }
    set table [string first "$kind (" $text $related_at]
    set values [string first "values (" $text $table]
    set close [string first ");" $text $values]
    set rows [regexp -all -inline {"[^"]*"} [string range $text $values $close]]
    return [lindex [split [string trim [lindex $rows 0] \"] ,] end]
}

test charge-tdcdly {vultar_tdcdly_1's charge on Y rising at 300 fF is C x VDD within 15%} -body {
    agrees [charge_ratio vultar_tdcdly_1 Y A]
} -result 1

test charge-dcodly {vultar_dcodly_1's charge on Y rising at 300 fF is C x VDD within 15%} -body {
    agrees [charge_ratio vultar_dcodly_1 Y A]
} -result 1

test charge-pfd {vultar_pfd_1's charge on UP and DN rising at 300 fF with the other side low is C x VDD within 15%} -body {
    list [agrees [charge_ratio vultar_pfd_1 UP REF !FB]] [agrees [charge_ratio vultar_pfd_1 DN FB !REF]]
} -result {1 1}

test charge-double {the comparison fails when the hand calculation takes twice the load} -body {
    list [agrees [charge_ratio vultar_tdcdly_1 Y A "" 2.0]] [agrees [charge_ratio vultar_pfd_1 UP REF !FB 2.0]]
} -result {0 0}

# With the other side high, the rise is followed by the clear, whose own
# charge is that of the arc from the other clock at the least load.
proc reset_sum {pin related other} {
    lassign [greatest_load_charge [csv_rows $::typ_csv vultar_pfd_1 $pin $related rise] $other] load set_high
    lassign [greatest_load_charge [csv_rows $::typ_csv vultar_pfd_1 $pin $related rise] !$other] load set_low
    set rows [csv_rows $::typ_csv vultar_pfd_1 $pin $other fall]
    set least [tcl::mathfunc::min {*}[lmap row $rows {dict get $row load_pf}]]
    set clear [tcl::mathfunc::max {*}[lmap row $rows {expr {[dict get $row load_pf] == $least
        && [dict get $row transition_ns] == 0.01 ? [dict get $row charge_vdd_fc] : 0}}]]
    return [list $set_high $set_low $clear]
}

test charge-pfd-reset {a rise followed by the clear draws the rise's charge and the clear's, within 15%} -body {
    set result {}
    foreach {pin related other} {UP REF FB DN FB REF} {
        lassign [reset_sum $pin $related $other] set_high set_low clear
        lappend result [expr {abs($set_high / ($set_low + $clear) - 1.0) <= 0.15}] [expr {$set_high > 1.15 * $set_low}]
    }
    set result
} -result {1 1 1 1}

# The Liberty's rise energy at the fastest input and 300 fF is the charge of
# the slower side state less the load's C x VDD, times VDD.
test energy-pfd {vultar_pfd_1's rise energy at 300 fF is the charge above C x VDD, times VDD, within 15%} -body {
    set energy [fast_entry vultar_pfd_1 UP REF rise_power]
    lassign [greatest_load_charge [csv_rows $typ_csv vultar_pfd_1 UP REF rise]] load charge
    set hand [expr {($charge - $load * 1e3 * $vdd) * 1e-3 * $vdd}]
    list [expr {abs($energy / $hand - 1.0) <= 0.15}] [expr {abs($energy / ($hand + $load * $vdd * $vdd) - 1.0) <= 0.15}]
} -result {1 0}

test committed-missing {a cell without rows fails} -body {
    csv_rows $typ_csv vultar_nocell_1 Y A rise
} -returnCodes error -match glob -result {no rows of vultar_nocell_1 A to Y, rise, in *}

# CLOCK FALL OF VULTAR_PFD_1
# Sign-off does not simulate the energy of vultar_pfd_1. Its clock's fall
# switches no output. The Liberty holds the greater of its side states,
# which is the fall after a clear, when the master sets again. A second run
# with a stimulus of its own (from the DC point, FB rises, then REF rises
# and clears both, then REF falls) takes the VDD charge over the fall's
# window (its ramp and 1 ns) times VDD.

source [file join $root char char.tcl]
corners::load [file join $root signoff vultar.limits.toml]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

proc clock_fall_energy {} {
    set netlist [file join $::root build extracted vultar_pfd_1.spice]
    if {![file exists $netlist]} {
        error "$netlist is missing (make characterise)"
    }
    set ramp [expr {0.01 / 0.6}]
    set text "* vultar_pfd_1 clock fall, second run\n"
    append text [corners::models typ_1p20V_25C [spice::kit]]
    append text ".include $netlist\nXDUT REF FB UP DN VDD VSS vultar_pfd_1\n"
    append text "VVDD VDD 0 1.2\nVVSS VSS 0 0\nCUP UP 0 1f\nCDN DN 0 1f\n"
    append text "VFB FB 0 PWL(0 0 0.5n 0 [expr {0.5 + $ramp}]n 1.2)\n"
    append text "VREF REF 0 PWL(0 0 1n 0 [expr {1.0 + $ramp}]n 1.2 4n 1.2 [expr {4.0 + $ramp}]n 0)\n"
    append text ".control\nset num_threads=1\ntran 1p 6n 0 5p\nlet idd = -i(vvdd)\n"
    append text "meas tran charge INTEG idd FROM=4n TO=[expr {4.0 + $ramp + 1.0}]n\n"
    append text "echo \"fall charge=\$&charge\"\n.endc\n.end\n"
    set folder [spice::prepare [file join $::root build tests committed clock_fall] $text]
    set record [lindex [spice::records [spice::run $folder] fall charge] 0]
    return [expr {[dict get $record charge] * 1.2 * 1e12}]
}

# Clock's own fall_power of vultar_pfd_1 at the fastest transition, in pJ
proc liberty_clock_fall {pin} {
    set text [read_text $::typ_lib]
    set start [string first "cell (vultar_pfd_1)" $text]
    set table [string first "fall_power (clock_energy_" $text [string first "pin ($pin)" $text $start]]
    set values [string first "values (" $text $table]
    set row [lindex [regexp -inline {"[^"]*"} [string range $text $values end]] 0]
    return [lindex [split [string trim $row \"] ,] 0]
}

test clock-fall {vultar_pfd_1's clock fall energy in the Liberty agrees with a second run within 15%, and not at twice} -body {
    set measured [clock_fall_energy]
    set liberty [liberty_clock_fall REF]
    list [expr {abs($liberty / $measured - 1.0) <= 0.15}] [expr {abs(2.0 * $liberty / $measured - 1.0) <= 0.15}]
} -result {1 0}

# Each code input of vultar_dcodly_1 gates two NMOS switches of 0.58 x 0.13 um
# and one PMOS pull-up of 0.42 x 0.13 um, so its capacitance, taken as charge
# over swing, is near Cox x W x L of those gates. D0 is taken, because the
# larger bits add more overlap to their larger C nodes (D2 is 1.21 times D0).
test code-capacitance {D0's capacitance lies within 15% of Cox x W x L of the gates it drives, and not at twice} -body {
    source [file join $root doc cells decap.tcl]
    set oxide [decap::oxide [spice::kit] tt]
    set hand [expr {[dict get $oxide sg13_lv_nmos cox] * 2 * 0.58 * 0.13 + [dict get $oxide sg13_lv_pmos cox] * 0.42 * 0.13}]
    set text [read_text $typ_lib]
    set at [string first "pin (D0)" $text [string first "cell (vultar_dcodly_1)" $text]]
    regexp {capacitance : ([0-9.e-]+);} [string range $text $at end] all value
    set ratio [expr {$value * 1e3 / $hand}]
    list [expr {abs($ratio - 1.0) <= 0.15}] [expr {abs($ratio / 2.0 - 1.0) <= 0.15}]
} -result {1 0}

cleanupTests
