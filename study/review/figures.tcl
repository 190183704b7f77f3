namespace eval review {
    variable error_pattern {(?i)^\s*(error|fatal)\M|error:|failed!?$|=\s*[-+]?(nan|inf)\M|timestep too small|simulation\(s\) aborted|no such (vector|variable|command)|could not find|unable to open}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Figures of one run from its log as {figure {value unit}}, or an error
proc review::figures {name log expected temperature} {
    set values [dict create]
    set analyses 0
    foreach line [split $log \n] {
        if {[regexp $::review::error_pattern $line]} {
            error "$name: [string trim $line] (see build/review/$name/run.log)"
        }

        # Temperature of every analysis
        if {[regexp {Doing analysis at TEMP\s*=\s*(\S*)} $line all used_temperature]} {
            if {![regexp $::review::number_pattern $used_temperature]} {
                error "$name: analysis temperature is unreadable: [string trim $line]"
            }
            if {abs($used_temperature - $temperature) > 0.01} {
                error "$name ran at $used_temperature C, not $temperature C"
            }
            incr analyses
            continue
        }

        # Figures
        if {![regexp {^figure\s+(\S+)\s+=\s*(.*)$} $line all figure rest]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s*$} $rest all value unit] || ![regexp $::review::number_pattern $value]} {
            error "$name: figure $figure is unreadable: [string trim $rest]"
        }
        if {$figure ni $expected} {
            error "$name: figure $figure is not one the driver expects"
        }
        if {[dict exists $values $figure]} {
            error "$name: figure $figure is printed twice"
        }
        dict set values $figure [list $value $unit]
    }
    if {$analyses == 0} {
        error "$name: no \"Doing analysis at TEMP\" line, so its temperature cannot be checked (see build/review/$name/run.log)"
    }
    foreach figure $expected {
        if {![dict exists $values $figure]} {
            error "$name: figure $figure is missing (see build/review/$name/run.log)"
        }
    }
    return $values
}

