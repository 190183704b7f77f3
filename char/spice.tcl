# ngspice runner shared by the characteriser, the benches and the studies.

namespace eval spice {
    variable error_pattern {(?i)^\s*(error|fatal)\M|error:|failed!?$|=\s*[-+]?(nan|inf)\M|timestep too small|simulation\(s\) aborted|no such (vector|variable|command)|could not find|unable to open|measure .* failed}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc spice::kit {} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kit [file join $root ihp-sg13g2]
    if {![file readable [file join $kit libs.tech ngspice .spiceinit]]} {
        error "spice: the ihp-sg13g2 kit is missing under $root"
    }
    return $kit
}

proc spice::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Writes a run folder with the deck and the kit's .spiceinit beside it
proc spice::prepare {folder text} {
    file delete -force $folder
    file mkdir $folder
    file copy [file join [kit] libs.tech ngspice .spiceinit] $folder
    set handle [open [file join $folder top.sp] w]
    puts -nonewline $handle $text
    close $handle
    return $folder
}

# RUNS
# Each folder holds top.sp. At most `parallel` ngspice processes run at once,
# each on one thread. Returns a dict of folder and log, or an error naming
# every run that failed.

proc spice::run_all {folders {parallel 0}} {
    variable state
    if {[auto_execok ngspice] eq ""} {
        error "spice: ngspice is not on PATH"
    }
    if {$parallel < 1} {
        set parallel [cores]
    }
    set state [dict create queue $folders running {} logs {} failed {} parallel $parallel done 0]
    launch
    if {![dict get $state done]} {
        vwait spice::state
        while {![dict get $state done]} {
            vwait spice::state
        }
    }
    if {[llength [dict get $state failed]]} {
        error "spice: [join [dict get $state failed] "\nspice: "]"
    }
    return [dict get $state logs]
}

proc spice::launch {} {
    variable state
    while {[llength [dict get $state queue]] && [dict size [dict get $state running]] < [dict get $state parallel]} {
        set queue [lassign [dict get $state queue] folder]
        dict set state queue $queue
        set command [list env -u SPICE_USERINIT_DIR PDK_ROOT=[file dirname [kit]] PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
            sh -c {cd "$1" && exec ngspice -b top.sp} run $folder]
        set channel [open |[concat $command [list < /dev/null 2>@1]] r]
        fconfigure $channel -blocking 0
        dict set state running $channel [list $folder ""]
        fileevent $channel readable [list spice::collect $channel]
    }
    if {[dict size [dict get $state running]] == 0} {
        dict set state done 1
    }
}

proc spice::collect {channel} {
    variable state
    variable error_pattern
    lassign [dict get $state running $channel] folder log
    append log [read $channel]
    if {![eof $channel]} {
        dict set state running $channel [list $folder $log]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    dict unset state running $channel
    set handle [open [file join $folder run.log] w]
    puts -nonewline $handle $log
    close $handle
    set first [lsearch -inline -regexp [split $log \n] $error_pattern]
    if {$status || $first ne ""} {
        set reason [string trim [expr {$first eq "" ? $message : $first}]]
        dict lappend state failed "ngspice failed in $folder ($reason), see $folder/run.log"
    } else {
        dict set state logs $folder $log
    }
    launch
}

proc spice::run {folder} {
    return [dict get [run_all [list $folder] 1] $folder]
}

# Checks the variables that sign-off sets for a command bench and returns
# the corner's VDD
proc spice::signoff_environment {names} {
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {$name in $names && ![file readable $::env($name)]} {
            error "$name names $::env($name), which is missing"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD is '$vdd', not a voltage"
    }
    return $vdd
}

# RESULTS
# A deck prints one line per result: "TAG key=value key=value ...".
# Returns a list of dicts, one per line that starts with the tag. Every
# value must be a number, and every key in `needed` must be there.

proc spice::records {log tag needed} {
    variable number_pattern
    set records {}
    foreach line [split $log \n] {
        set line [string trim $line]
        if {[lindex [split $line] 0] ne $tag} {
            continue
        }
        set record [dict create]
        foreach pair [lrange [split $line] 1 end] {
            if {$pair eq ""} {
                continue
            }
            if {![regexp {^(\w+)=(\S*)$} $pair all key value] || ![regexp $number_pattern $value]} {
                error "spice: unreadable figure '$pair' in the line '$line'"
            }
            dict set record [string tolower $key] $value
        }
        foreach key $needed {
            if {![dict exists $record $key]} {
                error "spice: the line '$line' has no $key"
            }
        }
        lappend records $record
    }
    return $records
}
