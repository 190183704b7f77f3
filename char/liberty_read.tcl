# The helpers sit in their own namespace, because the characteriser's writer
# (char/liberty.tcl) has procedures of the same names in liberty.
namespace eval liberty::reader {
    variable token_pattern {"[^"]*"|[(){};:,]|[^\s(){};:,"]+}
    variable time_units {1ps 0.001 10ps 0.01 100ps 0.1 1ns 1.0 10ns 10.0 100ns 100.0}
    variable load_units {ff 0.001 pf 1.0}
}

# TEXT

proc liberty::reader::fail {message} {
    error "liberty: $message"
}

# Comments become blanks of the same lines, so token positions still give line numbers
proc liberty::reader::clean {text} {
    set result ""
    set start 0
    while {[regexp -indices -start $start {/\*.*?\*/} $text span]} {
        lassign $span first last
        append result [string range $text $start [expr {$first - 1}]]
        append result [regsub -all {[^\n]} [string range $text $first $last] " "]
        set start [expr {$last + 1}]
    }
    append result [string range $text $start end]
    return [string map [list "\\\r\n" "  \n" "\\\n" " \n"] $result]
}

proc liberty::reader::line {text index} {
    return [expr {[regexp -all {\n} [string range $text 0 [expr {$index - 1}]]] + 1}]
}

# PARSER
# A statement is a dict: kind (simple, complex or group), name, args, value,
# body (statements of a group) and at (its offset in the text). The bodies of
# cells other than `keep` are skipped.

proc liberty::reader::parse {path text keep} {
    variable token_pattern
    set spans [regexp -all -indices -inline $token_pattern $text]
    set tokens {}
    set offsets {}
    foreach span $spans {
        lassign $span first last
        lappend tokens [string range $text $first $last]
        lappend offsets $first
    }
    set position 0
    set statements [statements $path $text $tokens $offsets position $keep]
    if {$position < [llength $tokens]} {
        fail "$path line [line $text [lindex $offsets $position]]: unexpected '[lindex $tokens $position]'"
    }
    return $statements
}

proc liberty::reader::statements {path text tokens offsets position_name keep} {
    upvar 1 $position_name position
    set count [llength $tokens]
    set statements {}
    while {$position < $count} {
        set name [lindex $tokens $position]
        set at [lindex $offsets $position]
        if {$name eq "\}"} {
            break
        }
        if {$name eq ";"} {
            incr position
            continue
        }
        if {[string match {[(){}:,]} $name]} {
            fail "$path line [line $text $at]: unexpected '$name'"
        }
        incr position
        set next [lindex $tokens $position]

        # SIMPLE ATTRIBUTE
        if {$next eq ":"} {
            incr position
            set words {}
            while {$position < $count && [lindex $tokens $position] ni {; \}}} {
                lappend words [unquote [lindex $tokens $position]]
                incr position
            }
            lappend statements [dict create kind simple name $name value [join $words " "] at $at]
            continue
        }
        if {$next ne "("} {
            fail "$path line [line $text $at]: '$name' is followed by '$next', not ':' or '('"
        }

        # ARGUMENTS
        incr position
        set arguments {}
        set words {}
        while {$position < $count && [lindex $tokens $position] ne ")"} {
            set word [lindex $tokens $position]
            if {$word eq ","} {
                lappend arguments [join $words " "]
                set words {}
            } elseif {$word in {( \{ \} ;}} {
                fail "$path line [line $text $at]: the arguments of '$name' are not closed"
            } else {
                lappend words [unquote $word]
            }
            incr position
        }
        if {$position >= $count} {
            fail "$path line [line $text $at]: the arguments of '$name' are not closed"
        }
        if {[llength $words] || [llength $arguments]} {
            lappend arguments [join $words " "]
        }
        incr position

        # COMPLEX ATTRIBUTE OR GROUP
        if {[lindex $tokens $position] ne "\{"} {
            lappend statements [dict create kind complex name $name args $arguments at $at]
            continue
        }
        incr position
        if {$name eq "cell" && [lindex $arguments 0] ne $keep} {
            skip $path $text $tokens $offsets position $at
            continue
        }
        set body [statements $path $text $tokens $offsets position $keep]
        if {[lindex $tokens $position] ne "\}"} {
            fail "$path line [line $text $at]: group '$name' is not closed"
        }
        incr position
        lappend statements [dict create kind group name $name args $arguments body $body at $at]
    }
    return $statements
}

proc liberty::reader::skip {path text tokens offsets position_name at} {
    upvar 1 $position_name position
    set depth 1
    set count [llength $tokens]
    while {$position < $count} {
        switch -- [lindex $tokens $position] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    incr position
                    return
                }
            }
        }
        incr position
    }
    fail "$path line [line $text $at]: a cell group is not closed"
}

proc liberty::reader::unquote {word} {
    if {[string index $word 0] eq "\"" && [string index $word end] eq "\""} {
        return [string range $word 1 end-1]
    }
    return $word
}

# QUERIES ON STATEMENTS

proc liberty::reader::find {statements kind name} {
    set found {}
    foreach statement $statements {
        if {[dict get $statement kind] eq $kind && [dict get $statement name] eq $name} {
            lappend found $statement
        }
    }
    return $found
}

proc liberty::reader::attribute {statements name} {
    set found [find $statements simple $name]
    if {![llength $found]} {
        return ""
    }
    return [dict get [lindex $found end] value]
}

proc liberty::reader::number {path text at what value} {
    if {![string is double -strict $value]} {
        fail "$path line [line $text $at]: $what '$value' is not a number"
    }
    return $value
}

# Index list of a table, in the given unit, strictly rising
proc liberty::reader::index {path text statement what scale} {
    set values {}
    foreach word [split [join [dict get $statement args] ","] ", \t\n"] {
        if {$word eq ""} {
            continue
        }
        lappend values [expr {[number $path $text [dict get $statement at] $what $word] * $scale}]
    }
    if {![llength $values]} {
        fail "$path line [line $text [dict get $statement at]]: $what is empty"
    }
    foreach previous [lrange $values 0 end-1] next [lrange $values 1 end] {
        if {$next <= $previous} {
            fail "$path line [line $text [dict get $statement at]]: $what does not rise ($previous then $next)"
        }
    }
    return $values
}

# UNITS

proc liberty::reader::units {path text library} {
    variable time_units
    variable load_units
    set at [dict get $library at]
    set body [dict get $library body]

    set time [string tolower [string map {" " ""} [attribute $body time_unit]]]
    if {$time eq ""} {
        fail "$path line [line $text $at]: the library has no time_unit"
    }
    if {![dict exists $time_units $time]} {
        fail "$path line [line $text $at]: time_unit '$time' is not one of [join [dict keys $time_units] {, }]"
    }

    set load [find $body complex capacitive_load_unit]
    if {![llength $load]} {
        fail "$path line [line $text $at]: the library has no capacitive_load_unit"
    }
    set load [lindex $load end]
    lassign [dict get $load args] amount unit
    set unit [string tolower [string trim $unit]]
    set amount [number $path $text [dict get $load at] capacitive_load_unit [string trim $amount]]
    if {![dict exists $load_units $unit]} {
        fail "$path line [line $text [dict get $load at]]: capacitive_load_unit unit '$unit' is not ff or pf"
    }
    return [list [dict get $time_units $time] [expr {$amount * [dict get $load_units $unit]}]]
}

# CELL
# Returns a dict of output pins, each with max_capacitance (pF) and arcs, a
# list of dicts with related_pin, index_1 (input transitions, ns) and index_2
# (loads, pF) of its cell_rise table.

proc liberty::read {path cell} {
    return [reader::cell $path $cell]
}

# Least clock period of each input pin that states one (min_period), in ns
proc liberty::min_periods {path cell} {
    return [reader::min_periods $path $cell]
}

# The text, the cell's group, the time and load scales and the table
# templates of one cell of a file
proc liberty::reader::load {path cell} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    if {[catch {open $path} handle]} {
        fail "$path cannot be read ($handle)"
    }
    set text [clean [::read $handle]]
    close $handle

    set top [parse $path $text $cell]
    set libraries [find $top group library]
    if {[llength $libraries] != 1} {
        fail "$path holds [llength $libraries] library groups, not one"
    }
    set library [lindex $libraries 0]
    lassign [units $path $text $library] time_scale load_scale

    set templates [dict create]
    foreach template [find [dict get $library body] group lu_table_template] {
        dict set templates [lindex [dict get $template args] 0] $template
    }

    set groups [find [dict get $library body] group cell]
    if {![llength $groups]} {
        fail "$path has no cell $cell"
    }
    if {[llength $groups] > 1} {
        fail "$path has cell $cell [llength $groups] times"
    }
    return [list $text [lindex $groups 0] $time_scale $load_scale $templates]
}

proc liberty::reader::cell {path cell} {
    lassign [load $path $cell] text group time_scale load_scale templates
    set outputs [dict create]
    foreach pin [find [dict get $group body] group pin] {
        set body [dict get $pin body]
        set at [dict get $pin at]
        if {[attribute $body direction] ne "output"} {
            continue
        }
        foreach name [dict get $pin args] {
            set where "$path line [line $text $at]"
            set limits [find $body simple max_capacitance]
            if {![llength $limits]} {
                fail "$where: pin $name of $cell has no max_capacitance"
            }
            set limit [lindex $limits end]
            set limit [number $path $text [dict get $limit at] "max_capacitance of $cell/$name" [dict get $limit value]]
            if {$limit <= 0} {
                fail "$where: max_capacitance of $cell/$name is $limit"
            }
            set arcs {}
            foreach timing [find $body group timing] {
                lappend arcs [arc $path $text $cell $name $timing $templates $time_scale $load_scale]
            }
            dict set outputs $name [dict create max_capacitance [expr {$limit * $load_scale}] arcs [lsearch -all -inline -not -exact $arcs {}]]
        }
    }
    if {![dict size $outputs]} {
        fail "$path: cell $cell has no output pin"
    }
    return $outputs
}

proc liberty::reader::min_periods {path cell} {
    lassign [load $path $cell] text group time_scale
    set periods [dict create]
    foreach pin [find [dict get $group body] group pin] {
        set body [dict get $pin body]
        if {[attribute $body direction] ne "input"} {
            continue
        }
        set found [find $body simple min_period]
        if {![llength $found]} {
            continue
        }
        set statement [lindex $found end]
        foreach name [dict get $pin args] {
            set value [number $path $text [dict get $statement at] "min_period of $cell/$name" [dict get $statement value]]
            if {$value <= 0} {
                fail "$path line [line $text [dict get $statement at]]: min_period of $cell/$name is $value"
            }
            dict set periods $name [expr {$value * $time_scale}]
        }
    }
    return $periods
}

# One timing group's indexes and delay tables, or nothing for a group
# without cell_rise. A rising_edge group may hold cell_rise or cell_fall
# alone, and its indexes are then the table's it has.
proc liberty::reader::arc {path text cell pin timing templates time_scale load_scale} {
    set body [dict get $timing body]
    set where "$path line [line $text [dict get $timing at]]"
    set type [attribute $body timing_type]
    set first cell_rise
    set tables [find $body group cell_rise]
    if {![llength $tables] && $type eq "rising_edge"} {
        set first cell_fall
        set tables [find $body group cell_fall]
    }
    if {![llength $tables]} {
        return {}
    }
    set related [attribute $body related_pin]
    if {$related eq ""} {
        fail "$where: a timing group of $cell/$pin has no related_pin"
    }
    set table [lindex $tables 0]
    set arc [dict create related_pin $related timing_type [expr {$type eq "" ? "combinational" : $type}]]
    foreach key {index_1 index_2} scale [list $time_scale $load_scale] {
        set what "$key of $first from $related to $cell/$pin"
        set found [find [dict get $table body] complex $key]
        if {![llength $found]} {
            set template [lindex [dict get $table args] 0]
            if {[dict exists $templates $template]} {
                set found [find [dict get $templates $template body] complex $key]
            }
        }
        if {![llength $found]} {
            fail "$where: $what is missing, in the table and in its template"
        }
        dict set arc $key [index $path $text [lindex $found 0] $what $scale]
    }
    foreach kind {cell_rise cell_fall} {
        set found [find $body group $kind]
        if {![llength $found] && $type eq "rising_edge"} {
            continue
        }
        if {![llength $found]} {
            fail "$where: the timing group from $related to $cell/$pin has no $kind"
        }
        dict set arc $kind [values $path $text [lindex $found 0] "$kind from $related to $cell/$pin" $time_scale]
    }
    foreach kind {rise_transition fall_transition} {
        set found [find $body group $kind]
        if {[llength $found]} {
            dict set arc $kind [values $path $text [lindex $found 0] "$kind from $related to $cell/$pin" $time_scale]
        }
    }
    return $arc
}

# Rows of a table's values, each a list of numbers in the given scale
proc liberty::reader::values {path text table what scale} {
    set found [find [dict get $table body] complex values]
    if {![llength $found]} {
        fail "$path line [line $text [dict get $table at]]: $what has no values"
    }
    set statement [lindex $found 0]
    set rows {}
    foreach row [dict get $statement args] {
        set numbers {}
        foreach word [split $row ", \t\n"] {
            if {$word ne ""} {
                lappend numbers [expr {[number $path $text [dict get $statement at] $what $word] * $scale}]
            }
        }
        lappend rows $numbers
    }
    return $rows
}
