# Names every signal pin of the given cells that has no OpenROAD access point at some track phase.
# Usage: tclsh lef/check_pins.tcl LEF CELL...  (PIN_ACCESS_JOBS, default 2; PIN_ACCESS_TIMEOUT, default 900 s)

namespace eval pins {
    variable worker [file join [file dirname [file normalize [info script]]] pin_access.tcl]
    variable jobs [expr {[info exists ::env(PIN_ACCESS_JOBS)] ? $::env(PIN_ACCESS_JOBS) : 2}]
    variable timeout [expr {[info exists ::env(PIN_ACCESS_TIMEOUT)] ? $::env(PIN_ACCESS_TIMEOUT) : 900}]
    variable queue {}
    variable running 0
    variable output
    variable status
    variable finished 0
}

# RUNS

# Each run is an OpenROAD process under timeout, with its settings in the environment
proc pins::start {key settings} {
    variable worker
    variable timeout
    variable running
    variable output
    set command [list env {*}$settings timeout $timeout openroad -exit -no_init $worker]
    set channel [open |[concat $command [list </dev/null 2>@1]] r]
    fconfigure $channel -blocking 0
    set output($key) ""
    fileevent $channel readable [list pins::collect $key $channel]
    incr running
}

proc pins::collect {key channel} {
    variable running
    variable output
    variable status
    variable finished
    append output($key) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status($key) [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "failed: $message"}]
    } else {
        set status($key) 0
    }
    incr running -1
    incr finished
}

# Runs every queued job, at most jobs at a time
proc pins::run_all {} {
    variable queue
    variable jobs
    variable running
    variable finished
    while {[llength $queue] > 0 || $running > 0} {
        while {[llength $queue] > 0 && $running < $jobs} {
            set queue [lassign $queue job]
            start {*}$job
        }
        vwait pins::finished
    }
}

# The line that says why a run failed
proc pins::reason {key} {
    variable output
    variable status
    variable timeout
    if {$status($key) == 124} {
        return "did not finish within $timeout s"
    }
    foreach line [split $output($key) \n] {
        if {[regexp {^pin_access: error (.*)$} $line all text]
                || [regexp {^(\[ERROR .*|Error: .*)$} $line all text]} {
            return [string trim $text]
        }
    }
    set last [lindex [split [string trim $output($key)] \n] end]
    if {$last eq ""} {
        return "exit status $status($key) with no message"
    }
    return "exit status $status($key) after: $last"
}

# READING A RUN

proc pins::pins_of {key cell} {
    variable output
    variable status
    if {$status($key) == 0} {
        foreach line [split $output($key) \n] {
            if {[lrange $line 0 2] eq [list pin_access: pins $cell]} {
                return [list ok [lrange $line 3 end]]
            }
        }
    }
    return [list error "$cell: [reason $key]"]
}

# Misses of one pin as {cell pin x y orient}, and its placement count
proc pins::misses_of {key cell pin} {
    variable output
    variable status
    set places [dict create]
    set unique ""
    set checked ""
    set none {}
    set denied {}
    set stopped 0
    set errors {}
    foreach line [split $output($key) \n] {
        if {[regexp {^pin_access: place (\S+) x (\S+) y (\S+) (R0|MX)$} $line all inst x y orient]} {
            dict set places $inst [list $x $y $orient]
        } elseif {[regexp {Number of unique instances = (\d+)\.} $line all unique]} {
        } elseif {[regexp {^pin_access: checked (\S+) (\S+) (\d+) placements, (\d+) without an access point$} \
                $line all checked_cell checked_pin count missing]} {
            set checked [list $checked_cell $checked_pin $count $missing]
        } elseif {[regexp {^pin_access: none (\S+)$} $line all inst]} {
            lappend none $inst
        } elseif {[regexp {^\[ERROR DRT-0073\] No access point for ([^/ ]+)/(\S+) \((\S+)\)\.$} $line all inst term master]} {
            if {$term ne $pin || $master ne $cell} {
                lappend errors "DRT-0073 names $inst/$term ($master) in the run of $cell $pin"
            }
            lappend denied $inst
        } elseif {[string match "pin_access: stopped *DRT-0073*" $line]} {
            set stopped 1
        } elseif {[string match {\[ERROR *} $line]} {
            lappend errors [string trim $line]
        }
    }

    if {[dict size $places] == 0} {
        return [list error "$cell $pin: [reason $key]"]
    }
    if {$unique ne [dict size $places]} {
        return [list error "$cell $pin: OpenROAD found [expr {$unique eq {} ? {no} : $unique}] unique instances among [dict size $places] placements, so a miss could go unnamed"]
    }
    if {[llength $errors]} {
        return [list error "$cell $pin: [join $errors {; }]"]
    }
    if {$status($key) == 0} {
        if {$checked eq "" || [lrange $checked 0 2] ne [list $cell $pin [dict size $places]]
                || [lindex $checked 3] != [llength $none]} {
            return [list error "$cell $pin: the run gave no summary or a wrong one"]
        }
        set missed $none
    } elseif {$status($key) == 2 && $stopped && [llength $denied] > 0} {
        set missed $denied
    } else {
        return [list error "$cell $pin: [reason $key]"]
    }

    set result {}
    foreach inst [lsort -unique $missed] {
        if {![dict exists $places $inst]} {
            return [list error "$cell $pin: OpenROAD names $inst, which is no placement"]
        }
        lappend result [list $cell $pin {*}[dict get $places $inst]]
    }
    return [list ok $result [dict size $places]]
}

# CHECK

proc pins::main {arguments} {
    variable queue
    if {[llength $arguments] < 2} {
        puts "pin_access: usage: check_pins.tcl LEF CELL..."
        exit 1
    }
    set cells [lassign $arguments lef]
    if {![file isfile $lef]} {
        puts "pin_access: error $lef is missing"
        exit 1
    }
    set lef [file normalize $lef]

    foreach cell $cells {
        lappend queue [list list_$cell [list PIN_ACCESS_LEF=$lef PIN_ACCESS_CELL=$cell]]
    }
    run_all
    set errors {}
    set pins {}
    foreach cell $cells {
        lassign [pins_of list_$cell $cell] state names
        if {$state ne "ok"} {
            lappend errors $names
        } elseif {[llength $names] == 0} {
            lappend errors "$cell has no signal pin"
        } else {
            foreach pin $names {
                lappend pins [list $cell $pin]
                lappend queue [list $cell/$pin [list PIN_ACCESS_LEF=$lef PIN_ACCESS_CELL=$cell PIN_ACCESS_PIN=$pin]]
            }
        }
    }
    run_all

    set misses {}
    set placements 0
    foreach item $pins {
        lassign $item cell pin
        lassign [misses_of $cell/$pin $cell $pin] state found count
        if {$state ne "ok"} {
            lappend errors $found
            continue
        }
        lappend misses {*}$found
        incr placements $count
    }

    foreach miss [lsort $misses] {
        lassign $miss cell pin x y orient
        puts "pin_access: no access point for $cell $pin at x $x y $y $orient"
    }
    foreach error $errors {
        puts "pin_access: error $error"
    }
    puts "pin_access: [llength $cells] cells, [llength $pins] pins, $placements placements, [llength $misses] without an access point, [llength $errors] errors"
    exit [expr {[llength $misses] > 0 || [llength $errors] > 0}]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    pins::main $::argv
}
