namespace eval decap {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable generator doc/cells/decap.tcl
    variable corner typ_1p20V_25C
    variable frequency 1e6              ;# Hz
    variable parallel 2
    variable epsilon0 8.8541878128e-12  ;# F/m

    # The run over Cox x W x L. Poly depletion and the depth of the channel
    # charge keep a MOS capacitor under its oxide capacitance, so the run
    # must lie under 1. The lower bound catches a figure off by a factor of 2.
    variable agreement {0.5 1.0}

    # Decap devices: the gate on one rail, drain, source and bulk on the other
    variable kinds {
        sg13_lv_nmos {card sg13g2_lv_nmos_psp factor sg13g2_lv_nmos_toxo gate VDD body VSS}
        sg13_lv_pmos {card sg13g2_lv_pmos_psp factor sg13g2_lv_pmos_toxo gate VSS body VDD}
    }
}

source [file join $decap::root char spice.tcl]
source [file join $decap::root char corners.tcl]
corners::load [file join $decap::root signoff vultar.limits.toml]

proc decap::fail {message} {
    error "decap: $message"
}

proc decap::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# SPICE number with an optional scale suffix
proc decap::value {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $text all number suffix]} {
        fail "'$text' is not a number"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

# NETLIST

# Lines of one subcircuit, continuations joined, comments dropped
proc decap::subckt {path cell} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne "" && ![string match {\**} $line]} {
            lappend lines $line
        }
    }
    set inside 0
    set body {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            continue
        }
        if {$inside && $first eq ".ends"} {
            return $body
        }
        if {$inside} {
            lappend body $line
        }
    }
    if {$inside} {
        fail "$path: .subckt $cell has no .ends"
    }
    fail "$path has no .subckt $cell"
}

# Decap devices of the cell, each a dict of name, model, w and l in um, m and
# the parameters to pass on
proc decap::devices {path cell} {
    variable kinds
    set found {}
    foreach line [subckt $path $cell] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        set model [string tolower [lindex $words 5]]
        if {![dict exists $kinds $model]} {
            continue
        }
        lassign [lmap node [lrange $words 1 4] {string toupper $node}] drain gate source bulk
        set kind [dict get $kinds $model]
        set body [dict get $kind body]
        if {$gate ne [dict get $kind gate] || $drain ne $body || $source ne $body || $bulk ne $body} {
            continue
        }
        set params [dict create m 1]
        foreach word [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $word all key text]} {
                fail "$path: [lindex $words 0] has the unreadable '$word'"
            }
            dict set params [string tolower $key] $text
        }
        foreach key {w l} {
            if {![dict exists $params $key]} {
                fail "$path: [lindex $words 0] has no $key"
            }
        }
        set w [expr {[value [dict get $params w]] * 1e6}]
        set l [expr {[value [dict get $params l]] * 1e6}]
        set m [value [dict get $params m]]
        if {$w <= 0 || $l <= 0 || $m < 1 || $m != round($m)} {
            fail "$path: [lindex $words 0] has w = [dict get $params w], l = [dict get $params l], m = [dict get $params m]"
        }
        lappend found [dict create name [lindex $words 0] model $model w $w l $l m [expr {int($m)}] \
            params [lrange $words 6 end]]
    }
    return $found
}

# OXIDE

# Lines of a file from the first that matches start up to the next that
# matches stop, the start line included
proc decap::block {path start stop} {
    set lines {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$inside && [regexp -nocase $stop $line]} {
            break
        }
        if {!$inside && [regexp -nocase $start $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Cox of each model at a process corner, from toxo and epsroxo of the kit's
# model card and the corner's toxo factor
proc decap::oxide {kit process} {
    variable kinds
    variable epsilon0
    set folder [file join $kit libs.tech ngspice models]
    set cards [file join $folder sg13g2_moslv_parm.lib]
    set corners [file join $folder cornerMOSlv.lib]
    set section [block $corners "^\\.lib\\s+mos_$process\\s*$" {^\.endl\M}]
    if {$section eq ""} {
        fail "$corners has no section mos_$process"
    }
    set oxide {}
    dict for {model kind} $kinds {
        set card [dict get $kind card]
        set factor_name [dict get $kind factor]
        set body [block $cards "^\\.model\\s+$card\\s" {^\.model\M}]
        if {$body eq ""} {
            fail "$cards has no model card $card"
        }
        if {![regexp {\mtoxo\s*=\s*'([0-9.eE+-]+)\s*\*\s*(\w+)'} $body all tox factor_used]} {
            fail "$cards: the card $card has no readable toxo"
        }
        if {$factor_used ne $factor_name} {
            fail "$cards: toxo of $card scales with $factor_used, not $factor_name"
        }
        if {![regexp {\mepsroxo\s*=\s*([0-9.eE+-]+)} $body all permittivity]} {
            fail "$cards: the card $card has no readable epsroxo"
        }
        if {![regexp "\\.param\\s+$factor_name\\s*=\\s*(\[0-9.eE+-\]+)" $section all factor]} {
            fail "$corners: section mos_$process has no $factor_name"
        }
        foreach number [list $tox $permittivity $factor] {
            if {![string is double -strict $number] || $number <= 0} {
                fail "$cards: $card gives the unreadable oxide figure '$number'"
            }
        }
        # F/m2 to fF/um2
        set cox [expr {$epsilon0 * $permittivity / ($tox * $factor) * 1e3}]
        dict set oxide $model [dict create cox $cox tox $tox eps $permittivity factor $factor card $card]
    }
    return $oxide
}

# Cox x W x L x m of each device, in fF
proc decap::hand {devices oxide} {
    return [lmap device $devices {
        expr {[dict get $oxide [dict get $device model] cox] * [dict get $device w] * [dict get $device l] * [dict get $device m]}
    }]
}

# RUN

# Each device on its own source at the corner's VDD with a small AC signal,
# so that the run gives each device's capacitance at VDD
proc decap::deck {cell devices corner} {
    variable kinds
    variable frequency
    set vdd [corners::get $corner vdd]
    set text "* decap of $cell at VDD, $corner\n"
    append text [corners::models $corner [spice::kit]]
    set measures {}
    set index 0
    foreach device $devices {
        incr index
        set node d$index
        set gate [dict get $kinds [dict get $device model] gate]
        set nodes [expr {$gate eq "VDD" ? [list 0 $node 0 0] : [list $node 0 $node $node]}]
        append text "V$index $node 0 DC $vdd AC 1\n"
        append text "X$index [join $nodes] [dict get $device model] [join [dict get $device params]]\n"
        append measures "let farad$index = -imag(i(v$index)) / (2 * pi * $frequency)\n"
        append measures "echo \"decap index=$index farad=\$&farad$index\"\n"
    }
    append text ".control\nset num_threads=1\nac lin 1 $frequency $frequency\n$measures.endc\n.end\n"
    return $text
}

# Capacitance of each device from the log, in fF
proc decap::measured {log count folder} {
    if {[catch {spice::records $log decap {index farad}} records]} {
        fail "[regsub {^spice: } $records {}] (see $folder/run.log)"
    }
    set found {}
    foreach record $records {
        set index [dict get $record index]
        if {[dict exists $found $index]} {
            fail "device $index is reported twice (see $folder/run.log)"
        }
        set farad [dict get $record farad]
        if {$farad <= 0} {
            fail "device $index has a capacitance of $farad F (see $folder/run.log)"
        }
        dict set found $index [expr {$farad * 1e15}]
    }
    set values {}
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $found $index]} {
            fail "the run gives no capacitance for device $index (see $folder/run.log)"
        }
        lappend values [dict get $found $index]
    }
    if {[dict size $found] != $count} {
        fail "the run reports [dict size $found] devices, not $count (see $folder/run.log)"
    }
    return $values
}

# Ratio of run to hand figure, refused outside the agreement
proc decap::check {cell run hand} {
    variable agreement
    lassign $agreement low high
    set ratio [expr {$run / $hand}]
    if {$ratio < $low || $ratio > $high} {
        fail [format "%s: the run gives %.3g fF against Cox x W x L of %.3g fF, %.2f of it, outside %.2f to %.2f" \
            $cell $run $hand $ratio $low $high]
    }
    return $ratio
}

# RUN RECORD

proc decap::shown {path} {
    variable root
    set full [file normalize $path]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $path
}

# Short commit, and the sources of the run that differ from it
proc decap::commit {sources} {
    variable root
    if {[auto_execok git] eq "" || [catch {exec git -C $root rev-parse --short HEAD 2>@1} hash]} {
        fail "the fragments name the commit, and git gives none for $root"
    }
    set inside [lsearch -all -inline -not -glob [lmap path $sources {shown $path}] /*]
    set changed {}
    if {[llength $inside]} {
        foreach line [split [exec git -C $root status --porcelain --untracked-files=all -- {*}$inside] \n] {
            if {$line ne ""} {
                lappend changed [lindex [string range $line 3 end] end]
            }
        }
    }
    if {[llength $changed] == 0} {
        return "commit $hash"
    }
    return "commit $hash with local changes to [join [lsort -unique $changed] {, }]"
}

# FRAGMENT

proc decap::fixed {value} {
    return [format %.3f $value]
}

# Words of a text in lines of at most 76 characters, each with a prefix
proc decap::wrap {text {prefix ""}} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$prefix$line $word"] > 76} {
            lappend lines $prefix$line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $prefix$line
    return "[join $lines \n]\n"
}

proc decap::header {run netlist} {
    return "[wrap "Generated by doc/cells/decap.tcl ($run) from [shown $netlist]. Do not edit." {.. }]\n"
}

proc decap::none_text {cell run netlist} {
    return "[header $run $netlist][wrap "$cell contains no decap. Its netlist holds no sg13_lv_nmos\
        with the gate on VDD and the other terminals on VSS, and no sg13_lv_pmos the other way round."]"
}

# Devices of one model, W and L are grouped into one row
proc decap::groups {devices hand run} {
    set groups {}
    foreach device $devices hand_value $hand run_value $run {
        set key [list [dict get $device model] [fixed [dict get $device w]] [fixed [dict get $device l]]]
        set group [expr {[dict exists $groups $key] ? [dict get $groups $key] : {count 0 names {} hand 0.0 run 0.0}}]
        dict incr group count [dict get $device m]
        dict lappend group names [dict get $device name]
        dict set group hand [expr {[dict get $group hand] + $hand_value}]
        dict set group run [expr {[dict get $group run] + $run_value}]
        dict set groups $key $group
    }
    return $groups
}

proc decap::table_text {cell corner devices hand run oxide run_text netlist} {
    variable kinds
    variable frequency
    variable agreement
    set vdd [corners::get $corner vdd]
    set process [corners::get $corner process]
    set text [header $run_text $netlist]
    append text ".. list-table:: Decap of $cell, at VDD = [format %g $vdd] V ($corner)\n   :header-rows: 1\n\n"
    foreach heading {Devices Type {W (um)} {L (um)} Count {Gate area (um2)} {Cox x W x L (fF)} {Run (fF)}} {
        append text "   [expr {$heading eq "Devices" ? "*" : " "}] - $heading\n"
    }
    set total_area 0.0
    dict for {key group} [groups $devices $hand $run] {
        lassign $key model w l
        set count [dict get $group count]
        set area [expr {$w * $l * $count}]
        set total_area [expr {$total_area + $area}]
        set gate [dict get $kinds $model gate]
        set row [list [join [dict get $group names] {, }] "$model, gate on $gate" $w $l $count [fixed $area] \
            [format %.2f [dict get $group hand]] [format %.2f [dict get $group run]]]
        append text "   * - [lindex $row 0]\n"
        foreach entry [lrange $row 1 end] {
            append text "     - $entry\n"
        }
    }
    set hand_total [tcl::mathop::+ {*}$hand]
    set run_total [tcl::mathop::+ {*}$run]
    if {[llength $devices] > 1} {
        append text "   * - Total\n     -\n     -\n     -\n     - [llength $devices]\n     - [fixed $total_area]\n"
        append text "     - [format %.2f $hand_total]\n     - [format %.2f $run_total]\n"
    }
    lassign $agreement low high
    set models [lsort -unique [lmap device $devices {dict get $device model}]]
    set parts [lmap model $models {
        set entry [dict get $oxide $model]
        format "%.2f fF/um2 for %s (toxo %.4g nm, epsroxo %g, factor %g)" [dict get $entry cox] $model \
            [expr {[dict get $entry tox] * 1e9}] [dict get $entry eps] [dict get $entry factor]
    }]
    set sentences "The run is an AC run at [format %g [expr {$frequency / 1e6}]] MHz of the decap devices\
        alone, as extracted, each with [format %g $vdd] V from its gate to its channel. The wiring\
        and the other devices are left out."
    foreach model $models {
        set entry [dict get $oxide $model]
        append sentences " Cox of $model is [format %.2f [dict get $entry cox]] fF/um2, from epsroxo =\
            [dict get $entry eps] and toxo = [format %.5g [expr {[dict get $entry tox] * 1e9}]] nm x\
            [format %g [dict get $entry factor]] in the kit's model card [dict get $entry card]\
            (sg13g2_moslv_parm.lib), the factor from section mos_$process of cornerMOSlv.lib."
    }
    append sentences " The run gives [format %.0f [expr {100.0 * $run_total / $hand_total}]]% of\
        Cox x W x L, and the generator refuses a share outside [format %.0f [expr {100 * $low}]]% to\
        [format %.0f [expr {100 * $high}]]%."
    append text "\n[wrap $sentences]"
    return $text
}

# Writes the named texts into out together, or none of them
proc decap::publish {texts out} {
    file mkdir $out
    set parts {}
    if {[catch {
        dict for {name text} $texts {
            set part [file join $out $name.part]
            lappend parts $part
            set handle [open $part w]
            puts -nonewline $handle $text
            close $handle
        }
        foreach name [dict keys $texts] part $parts {
            file rename -force $part [file join $out $name]
        }
    } message]} {
        file delete -force {*}$parts
        fail "could not write into $out: $message"
    }
}

# MAIN

proc decap::main {arguments} {
    variable root
    variable generator
    variable corner
    variable parallel
    set target ""
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -target {set target $value}
            default {fail "unknown option $option"}
        }
    }
    if {[llength $arguments] < 2} {
        fail "usage: tclsh doc/cells/decap.tcl ?-target MAKE_TARGET? OUT_FOLDER NETLIST ..."
    }
    set netlists [lassign $arguments out]
    set kit [spice::kit]
    set oxide [oxide $kit [corners::get $corner process]]

    # DEVICES AND RUN RECORD
    set cells {}
    foreach netlist $netlists {
        set cell [file rootname [file tail $netlist]]
        if {[dict exists $cells $cell]} {
            fail "$cell is given twice"
        }
        dict set cells $cell [dict create netlist $netlist devices [devices $netlist $cell]]
    }
    set sources [concat [list [file join $root $generator] [file join $root signoff vultar.limits.toml] \
        [file join $root char spice.tcl] [file join $root char corners.tcl]] $netlists]
    foreach cell [dict keys $cells] {
        if {[string match build/extracted/* [shown [dict get $cells $cell netlist]]]} {
            lappend sources [file join $root cells $cell] [file join $root layout] [file join $root tech]
        }
    }
    set run_text "[expr {$target eq "" ? "tclsh $generator" : "make $target"}] at [commit $sources]"

    # RUNS
    set folder [file join $root build decap]
    file delete -force $folder
    set folders {}
    dict for {cell entry} $cells {
        if {[llength [dict get $entry devices]]} {
            set run_folder [file join $folder $cell]
            spice::prepare $run_folder [deck $cell [dict get $entry devices] $corner]
            lappend folders $run_folder
        }
    }
    set logs {}
    if {[llength $folders]} {
        if {[catch {spice::run_all $folders $parallel} logs]} {
            fail [regsub -all {(^|\n)spice: } $logs {\1}]
        }
    }

    # FIGURES AND FRAGMENTS
    set texts {}
    set summary {}
    dict for {cell entry} $cells {
        set netlist [dict get $entry netlist]
        set devices [dict get $entry devices]
        if {[llength $devices] == 0} {
            dict set texts ${cell}_decap.rst [none_text $cell $run_text $netlist]
            lappend summary "$cell has no decap"
            continue
        }
        set run_folder [file join $folder $cell]
        set run [measured [dict get $logs $run_folder] [llength $devices] $run_folder]
        set hand [hand $devices $oxide]
        set ratio [check $cell [tcl::mathop::+ {*}$run] [tcl::mathop::+ {*}$hand]]
        dict set texts ${cell}_decap.rst [table_text $cell $corner $devices $hand $run $oxide $run_text $netlist]
        lappend summary [format "%s: %.2f fF from the run, %.2f fF from Cox x W x L, %.2f of it" \
            $cell [tcl::mathop::+ {*}$run] [tcl::mathop::+ {*}$hand] $ratio]
    }
    publish $texts $out
    return $summary
}

if {[info exists argv0] && [file tail $argv0] eq "decap.tcl"} {
    if {[catch {decap::main $argv} result]} {
        puts stderr $result
        exit 1
    }
    foreach line $result {
        puts "decap: $line"
    }
}
