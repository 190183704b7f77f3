namespace eval max_capacitance {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $max_capacitance::root char char.tcl]

proc max_capacitance::fail {message} {
    error $message
}

proc max_capacitance::quiet {script} {
    if {[catch {uplevel 1 $script} result]} {
        fail [regsub {^char: } $result {}]
    }
    return $result
}

# Nx of every npn13G2, in order, so that renumbered devices still compare
proc max_capacitance::emitters {path bipolars} {
    set counts {}
    foreach bipolar $bipolars {
        set nx [lindex $bipolar 1]
        if {[llength $bipolar] != 2 || ![string is integer -strict $nx] || $nx < 1} {
            fail "$path: the npn13G2 entry '$bipolar' is unreadable"
        }
        lappend counts $nx
    }
    return [lsort -integer $counts]
}

# The characteriser's one search runs at every corner of the table, so the
# result holds a single max_capacitance for the cell. Its npn13G2 must be
# those of the netlist under test, or the figure belongs to another circuit.
proc max_capacitance::read {path cell netlist} {
    set result [quiet {char::read_result $path}]
    if {[dict get $result cell] ne $cell} {
        fail "$path holds [dict get $result cell], not $cell"
    }
    foreach key {max_capacitance bipolars} {
        if {![dict exists $result $key]} {
            fail "$path has no $key"
        }
    }
    set value [dict get $result max_capacitance]
    if {![regexp $spice::number_pattern $value] || $value <= 0} {
        fail "$path: max_capacitance is '$value', not a load in pF"
    }
    set characterised [emitters $path [dict get $result bipolars]]
    set drawn [emitters $netlist [lindex [quiet {char::netlist $netlist $cell}] 1]]
    if {$characterised ne $drawn} {
        fail "$path was characterised with npn13G2 of Nx {$characterised}, but $netlist has {$drawn}"
    }
    return $value
}

proc max_capacitance::main {arguments} {
    variable root
    set usage "usage: tclsh benches/max_capacitance.tcl ?-result PATH? ?-netlist PATH? CELL"
    set path ""
    set netlist [expr {[info exists ::env(SIGNOFF_NETLIST)] ? $::env(SIGNOFF_NETLIST) : ""}]
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -result {set arguments [lassign $arguments path]}
            -netlist {set arguments [lassign $arguments netlist]}
            default {fail "unknown option $option"}
        }
    }
    if {[llength $arguments] != 1} {
        fail $usage
    }
    if {$netlist eq ""} {
        fail "no netlist to check the result against: set SIGNOFF_NETLIST or give -netlist PATH"
    }
    set cell [lindex $arguments 0]
    if {$path eq ""} {
        set path [file join $root build char $cell.result]
    }
    return [read $path $cell $netlist]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {max_capacitance::main $argv} value]} {
        puts stderr "max_capacitance: [lindex [split $value \n] 0]"
        exit 1
    }
    puts "max_capacitance_pf = $value"
}
