# Helpers shared by the test files.

# A make started by a test is a make of its own, with its own tool check,
# even when the tests run under make test
foreach name {MAKELEVEL MAKEFLAGS MFLAGS MAKEOVERRIDES} {
    unset -nocomplain env($name)
}

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# Exit code and merged output of a command; a command that cannot start is an error
proc run_tool {args} {
    set status [catch {exec {*}$args </dev/null 2>@1} output options]
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error $output
    }
    return [list [lindex $code 2] $output]
}

# First line of the output that starts with prefix, else the whole output
proc message_line {output prefix} {
    foreach line [split $output \n] {
        if {[string match "$prefix*" $line]} {
            return $line
        }
    }
    return $output
}

# Cell name and the boxes, in um, of one layer of a GDS cell (the top cell by default)
proc gds_boxes {path layer datatype {cell ""}} {
    lassign [run_tool $::python $::gds_shapes $path $layer $datatype {*}[expr {$cell eq "" ? {} : [list $cell]}]] code output
    if {$code} {
        error "gds_boxes: $output"
    }
    set lines [split [string trim $output] \n]
    return [list [lindex $lines 0] [lrange $lines 1 end]]
}

set gds_shapes [file join [file dirname [file dirname [file normalize [info script]]]] lef gds_shapes.py]
