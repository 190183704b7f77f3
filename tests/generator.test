package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit [file join $pdk_root ihp-sg13g2]
set magic [list magic -dnull -noconsole -rcfile [file join $kit libs.tech magic ihp-sg13g2.magicrc]]
source [file join $root tests support.tcl]
source [file join $root layout binv_params.tcl]
set scratch [file join $root build tests generator]
file delete -force $scratch
file mkdir $scratch
set cores 2

# CORNER CASES
# Each is drawn by vultar::binv as cell test_corner_NAME, with _ for -

set widths {w_mpi w_mni w_mpb w_mnb w_mp1 w_mn1 w_mp2 w_mn2 w_mpf w_mnf w_mp3 w_mn3}
set corners [list \
    defaults {the defaults} {} \
    narrowest {every MOS width at 0.30 um} [concat {*}[lmap key $widths {list $key 0.30}]] \
    widest {every MOS width at 8.0 um} [concat {*}[lmap key $widths {list $key 8.0}]] \
    nx-4-4 {nx_up 4 and nx_down 4} {nx_up 4 nx_down 4} \
    nx-1-4 {nx_up 1 and nx_down 4} {nx_up 1 nx_down 4} \
    nx-4-1 {nx_up 4 and nx_down 1} {nx_up 4 nx_down 1} \
    long-gates {length 0.5 um and l_decap 2.0 um} {length 0.5 l_decap 2.0} \
    thin-resistors {the narrowest and longest emitter resistors with nx 4 on both} {w_re 0.5 l_re 0.72 nx_up 4 nx_down 4}]

# HELPERS

# PCell GDS files that a parameter set places, relative to the project
proc pcell_files {parameters} {
    set params [dict merge $vultar::binv_defaults $parameters]
    dict with params {}
    set files [list build/npn/npn13G2_nx${nx_up}_${nx_down}.gds]
    foreach nx [list $nx_up $nx_down] {
        lappend files build/npn/[vultar::rppd_name [expr {$w_re * $nx}] $l_re].gds
    }
    return [lsort -unique $files]
}

proc corner_cell {name} {
    return test_corner_[string map {- _} $name]
}

proc corner_gds {name} {
    return [file join $::root build gds [corner_cell $name].gds]
}

# Runs jobs, given as name and command, at most $cores at a time. Returns a
# dict of {code output seconds} by name; a command that cannot start has
# code -1 and the reason as its output.
proc run_jobs {jobs} {
    global pool
    array unset pool
    set pool(waiting) $jobs
    set pool(running) 0
    set pool(results) [dict create]
    start_jobs
    while {$pool(running) > 0} {
        vwait pool(running)
    }
    return $pool(results)
}

proc start_jobs {} {
    global pool cores
    while {$pool(running) < $cores && [llength $pool(waiting)]} {
        set pool(waiting) [lassign $pool(waiting) name command]
        set start [clock milliseconds]
        if {[catch {open |[concat $command {</dev/null 2>@1}] r} channel]} {
            dict set pool(results) $name [list -1 $channel 0.0]
            continue
        }
        fconfigure $channel -blocking 0
        set pool(output,$name) ""
        fileevent $channel readable [list read_job $channel $name $start]
        incr pool(running)
    }
}

proc read_job {channel name start} {
    global pool
    append pool(output,$name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : -1}]
        if {$code == -1} {
            append pool(output,$name) "\n$message"
        }
    }
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    dict set pool(results) $name [list $code $pool(output,$name) $seconds]
    incr pool(running) -1
    start_jobs
}

# Code, whether the GDS is there, and Magic's DRC and layout: lines
proc magic_outcome {name} {
    lassign [dict get $::magic_runs $name] code output
    set lines {}
    foreach line [split $output \n] {
        if {[string match "magic drc:*" $line] || [string match "layout:*" $line]} {
            lappend lines $line
        }
    }
    return [list $code [file exists [corner_gds $name]] $lines]
}

# Rules broken by a case's stacks, as {rule count}, or an error
proc stack_outcome {name} {
    lassign [dict get $::stack_runs $name] code output
    if {$code} {
        error [message_line $output stack.py:]
    }
    set broken {}
    set summary 0
    foreach line [split $output \n] {
        if {[regexp {^violation (\S+) (\d+)$} $line all rule count]} {
            lappend broken [list $rule $count]
        } elseif {[regexp {^rules broken: (\d+)$} $line all total]} {
            set summary 1
        }
    }
    if {!$summary || $total != [llength $broken]} {
        error "stack.py gave no summary or a wrong one:\n$output"
    }
    return $broken
}

# Devices of a SPICE subcircuit, by name, as {nodes model parameters}.
# Numbers are compared as numbers with their scale letter (1.80u is 1.8u).
proc spice_devices {text} {
    set devices [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match {[Xx]*} [lindex $words 0]]} {
            continue
        }
        set nodes {}
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word all key value]} {
                if {[regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $value all number scale]} {
                    set value [format %g $number][string tolower $scale]
                }
                dict set parameters $key $value
            } else {
                lappend nodes $word
            }
        }
        dict set devices [lindex $words 0] [list [lrange $nodes 0 end-1] [lindex $nodes end] $parameters]
    }
    return $devices
}

# Differences from one device dict to another, as {device field old new}
proc device_changes {before after} {
    set changes {}
    foreach name [lsort -unique [concat [dict keys $before] [dict keys $after]]] {
        if {![dict exists $before $name] || ![dict exists $after $name]} {
            lappend changes [list $name device [dict exists $before $name] [dict exists $after $name]]
            continue
        }
        lassign [dict get $before $name] nodes_1 model_1 parameters_1
        lassign [dict get $after $name] nodes_2 model_2 parameters_2
        if {$nodes_1 ne $nodes_2} {
            lappend changes [list $name nodes $nodes_1 $nodes_2]
        }
        if {$model_1 ne $model_2} {
            lappend changes [list $name model $model_1 $model_2]
        }
        foreach key [lsort -unique [concat [dict keys $parameters_1] [dict keys $parameters_2]]] {
            set old [expr {[dict exists $parameters_1 $key] ? [dict get $parameters_1 $key] : "none"}]
            set new [expr {[dict exists $parameters_2 $key] ? [dict get $parameters_2 $key] : "none"}]
            if {$old ne $new} {
                lappend changes [list $name $key $old $new]
            }
        }
    }
    return $changes
}

# PCELLS

test generator-pcells {make builds every PCell GDS that the corner cases place} -body {
    set files {}
    foreach {name description parameters} $corners {
        lappend files {*}[pcell_files $parameters]
    }
    set files [lsort -unique $files]
    lassign [run_tool make -C $root -j$cores {*}$files] code output
    if {$code} {
        return $output
    }
    set missing {}
    foreach file $files {
        if {![file exists [file join $root $file]]} {
            lappend missing $file
        }
    }
    set missing
} -result {}

# MAGIC

set jobs {}
foreach {name description parameters} $corners {
    file delete [corner_gds $name]
    set script [file join $scratch $name.tcl]
    set handle [open $script w]
    puts $handle "source [list [file join $root layout binv.tcl]]"
    puts $handle "vultar::binv [corner_cell $name] $parameters"
    puts $handle "vultar::finish [corner_cell $name]"
    close $handle
    lappend jobs $name [concat $magic [list [file join $root layout run.tcl] $script]]
}
set magic_runs [run_jobs $jobs]
foreach {name description parameters} $corners {
    puts [format "magic     %-12s %6s s" $name [lindex [dict get $magic_runs $name] 2]]
}

foreach {name description parameters} $corners {
    test generator-magic-$name "$description: vultar::binv draws a cell clean in Magic's DRC and writes its GDS" -body {
        magic_outcome $name
    } -result [list 0 1 [list "magic drc: 0 errors in [corner_cell $name]"]]
}

# STACKED IN THE KIT'S DECK

set jobs {}
foreach {name description parameters} $corners {
    lappend jobs $name [list $python [file join $root tests stack.py] [file join $scratch stack_$name] [corner_gds $name]]
}
set stack_runs [run_jobs $jobs]
foreach {name description parameters} $corners {
    puts [format "klayout   %-12s %6s s" $name [lindex [dict get $stack_runs $name] 2]]
}

foreach {name description parameters} $corners {
    test generator-stack-$name "$description: the cell stacked on itself in three flips is clean in the kit's DRC" -body {
        stack_outcome $name
    } -result {}
}

# SCHEMATIC

test generator-netlist-defaults {the defaults give the hand-written schematic's devices, nets, models and sizes} -body {
    set handle [open [file join $root cells vultar_binv_1 vultar_binv_1.spice]]
    set drawn [spice_devices [read $handle]]
    close $handle
    device_changes $drawn [spice_devices [vultar::binv_netlist vultar_binv_1]]
} -result {}

test generator-netlist-change {w_mp3 8.0 and nx_up 2 change only MP3's width, Q1's emitters and R1's width} -body {
    set before [spice_devices [vultar::binv_netlist vultar_binv_1]]
    set after [spice_devices [vultar::binv_netlist vultar_binv_1 w_mp3 8.0 nx_up 2]]
    device_changes $before $after
} -result {{XMP3 w 6u 8u} {XQ1 Nx 1 2} {XR1 w 1.8u 3.6u}}

# CLEANUP

foreach {name description parameters} $corners {
    file delete [corner_gds $name]
}
file delete -force $scratch
cleanupTests
