set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set scratch [file join $root build review]
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set spice [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set extracted [file join $root build extracted vultar_binv_1.spice]
set layout [file join $root build gds vultar_binv_1.gds]
set parallel 4
source [file join $here figures.tcl]
file delete -force [file join $scratch results.txt] [file join $scratch results.part]

proc fail {message} {
    puts stderr "review: $message"
    exit 1
}

proc need {path} {
    if {![file readable $path]} {
        fail "[file normalize $path] is missing"
    }
}

proc grid {names suffixes} {
    set figures {}
    foreach name $names {
        foreach suffix $suffixes {
            lappend figures ${name}_$suffix
        }
    }
    return $figures
}

# CORNERS
# name, MOS section, HBT section, vdd, temperature
set corners {
    typ  {mos_tt hbt_typ 1.20 25}
    slow {mos_ss hbt_wcs 1.08 125}
    fast {mos_ff hbt_bcs 1.32 -40}
}

# RUNS
# deck, corners, figures it must print
set sweep {10f 20f 50f 80f 85f 90f 95f 100f 200f 240f 260f 280f 300f 500f 1p 2p 5p}
set runs [list \
    case2_load_sweep {typ slow fast} [grid {q2_ic_peak q1_ic_peak} $sweep] \
    case2_schematic {fast} [grid {q2_ic_peak q1_ic_peak} {80f 85f 90f 95f 100f}] \
    case2_clamp {typ fast} {q2_ic_y_high q2_ib_y_high q1_ic_y_low q1_ib_y_low} \
    case3_charge {typ} [concat [grid {q_fall q_rise} {10p 110p}] \
        {decap_at_vdd decap_average decap_density decap_needed decap_area_needed}] \
    case4_supply {fast} [grid {ivss_peak bounce ivdd_peak droop} {85f_10p 85f_110p 2p_10p 2p_110p}] \
]

# TOOLS AND INPUTS
foreach tool {ngspice signoff} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
need [file join $spice .spiceinit]
need [file join $spice models cornerMOSlv.lib]
need [file join $spice models cornerHBT.lib]
need [file join $root cells vultar_binv_1 vultar_binv_1.spice]
foreach {deck used figures} $runs {
    need [file join $here $deck.sp]
}

# EXTRACTED NETLIST
if {![file exists $extracted] || ([file exists $layout] && [file mtime $layout] > [file mtime $extracted])} {
    if {![file exists $layout] || ![file exists [file join $root build lef vultar.lef]]} {
        fail "build/gds/vultar_binv_1.gds or build/lef/vultar.lef is missing, so the cell cannot be extracted (run make views first)"
    }
    cd $root
    if {[catch {exec signoff extract signoff/vultar.toml vultar_binv_1 2>@1} output]} {
        fail "signoff extract failed:\n$output"
    }
}
need $extracted

# SCRATCH FOLDER
file mkdir $scratch
file copy -force [file join $spice .spiceinit] $scratch
cd $scratch
set ::env(PDK) ihp-sg13g2
set ::env(OMP_NUM_THREADS) 1
unset -nocomplain ::env(SPICE_USERINIT_DIR)

# TOP FILES
set queue {}
foreach {deck used figures} $runs {
    foreach corner $used {
        lassign [dict get $corners $corner] mos hbt vdd temperature
        set name ${deck}_$corner
        set handle [open $name.sp w]
        puts $handle "* $deck at $corner"
        puts $handle ".lib [file join $spice models cornerMOSlv.lib] $mos"
        puts $handle ".lib [file join $spice models cornerHBT.lib] $hbt"
        puts $handle ".temp $temperature"
        puts $handle ".param vdd = $vdd"
        puts $handle ".control\nset num_threads=1\n.endc"
        puts $handle ".include [file join $here $deck.sp]"
        puts $handle ".end"
        close $handle
        lappend queue $name
    }
}

# RUN AT MOST FOUR AT ONCE
proc start {} {
    global queue running parallel
    while {[llength $queue] > 0 && [dict size $running] < $parallel && ![info exists ::failed]} {
        set queue [lassign $queue name]
        set channel [open |[list ngspice -b $name.sp 2>@1] r]
        fconfigure $channel -blocking 0
        dict set running $channel [list $name [clock milliseconds]]
        set ::log($name) ""
        fileevent $channel readable [list collect $channel]
    }
    if {[dict size $running] == 0} {
        set ::done 1
    }
}

proc collect {channel} {
    global running
    lassign [dict get $running $channel] name began
    append ::log($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    dict unset running $channel
    set handle [open $name.log w]
    puts -nonewline $handle $::log($name)
    close $handle
    puts [format "%-24s %6.1f s" $name [expr {([clock milliseconds] - $began) / 1000.0}]]
    if {$status} {
        set first [lsearch -inline -regexp [split $::log($name) \n] $::review::error_pattern]
        lappend ::failed "$name: ngspice failed ([string trim [expr {$first eq "" ? $message : $first}]]), see build/review/$name.log"
    }
    start
}

set began [clock milliseconds]
set running [dict create]
start
if {![info exists done]} {
    vwait done
}
if {[info exists failed]} {
    fail [join $failed \n]
}

# FIGURES
set results ""
foreach {deck used figures} $runs {
    foreach corner $used {
        set name ${deck}_$corner
        set temperature [lindex [dict get $corners $corner] 3]
        if {[catch {review::figures $name $log($name) $figures $temperature} values]} {
            fail $values
        }
        foreach figure $figures {
            lassign [dict get $values $figure] value unit
            append results "$deck $corner $figure = [format %.4g $value] $unit\n"
        }
    }
}

# RESULTS
set handle [open results.part w]
puts -nonewline $handle $results
close $handle
file rename -force results.part results.txt
puts [format "%d runs, %d figures in %.1f s, written to build/review/results.txt" \
    [llength [array names log]] [llength [split [string trim $results] \n]] \
    [expr {([clock milliseconds] - $began) / 1000.0}]]
