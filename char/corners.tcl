# Corners come from the [[corner]] tables of the sign-off limits file, so that
# every script that simulates uses the corners that sign-off judges.

namespace eval corners {
    variable keys {name process vdd temp res cap hbt}
    variable defaults {res typ cap typ hbt typ}
    variable table {}
    variable order {}
}

# PARSING

proc corners::read_file {path} {
    variable keys
    variable defaults
    if {![file readable $path]} {
        error "corners: $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set table [dict create]
    set order {}
    set entry ""
    set number 0
    foreach line [concat [split $text \n] {[[end]]}] {
        incr number
        set line [string trim [regsub {\s+#.*$} $line ""]]
        if {[string match {\[*} $line] && $entry ne ""} {
            foreach key $keys {
                if {![dict exists $entry $key]} {
                    error "corners: $path: corner ending before line $number has no $key"
                }
            }
            set name [dict get $entry name]
            if {[dict exists $table $name]} {
                error "corners: $path: corner $name is given twice"
            }
            dict set table $name $entry
            lappend order $name
            set entry ""
        }
        if {$line eq {[[corner]]}} {
            set entry $defaults
            continue
        }
        if {$entry eq "" || $line eq "" || [string match "#*" $line]} {
            continue
        }
        if {[string match {\[*} $line]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line all key value]} {
            error "corners: $path line $number is unreadable: $line"
        }
        if {$key ni $keys} {
            continue
        }
        if {[regexp {^"([^"]*)"$} $value all text_value]} {
            set value $text_value
        } elseif {![string is double -strict $value]} {
            error "corners: $path line $number: $key = $value is neither a number nor a string"
        }
        dict set entry $key $value
    }
    if {[llength $order] == 0} {
        error "corners: $path has no \[\[corner\]\]"
    }
    return [list $order $table]
}

proc corners::load {path} {
    variable table
    variable order
    lassign [read_file $path] order table
    return $order
}

# QUERIES

proc corners::names {} {
    variable order
    return $order
}

proc corners::get {corner key} {
    variable table
    if {![dict exists $table $corner]} {
        error "corners: no corner $corner (known: [join [names] {, }])"
    }
    return [dict get $table $corner $key]
}

# Model lines of one corner, the same sections that sign-off loads
proc corners::models {corner kit} {
    set process [get $corner process]
    set folder [file join $kit libs.tech ngspice models]
    set diode [expr {$process in {ss ff} ? "dio_$process" : "dio_tt"}]
    set text ""
    foreach {file section} [list MOSlv mos_$process MOShv mos_$process RES res_[get $corner res] \
            CAP cap_[get $corner cap] HBT hbt_[get $corner hbt] DIO $diode] {
        append text ".lib [file join $folder corner$file.lib] $section\n"
    }
    append text ".include [file join $folder sg13g2_bondpad.lib]\n"
    append text ".temp [get $corner temp]\n"
    return $text
}

# Short name of a corner as used in file names of reports (typ, slow, fast)
proc corners::short {corner} {
    return [lindex [split $corner _] 0]
}
