set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set scratch [file join $root build review]
set extracted [file join $root build extracted vultar_binv_1.spice]
set layout [file join $root build gds vultar_binv_1.gds]
source [file join $root char corners.tcl]
source [file join $root char spice.tcl]
source [file join $here figures.tcl]
file delete -force [file join $scratch results.txt] [file join $scratch results.part]

# The kit's .spiceinit reads PDK_ROOT from the environment of ngspice
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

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

# The decks include their netlists by paths relative to build/review, one
# level above each run folder, so those paths are made absolute here.
proc deck_text {path} {
    global scratch
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set text ""
    foreach line $lines {
        if {[regexp {^\.include\s+(\S+)\s*$} $line all file] && [file pathtype $file] eq "relative"} {
            set line ".include [file normalize [file join $scratch $file]]"
        }
        append text $line\n
    }
    return $text
}

# CORNERS
# Sign-off's corner table, each corner under its short name (typ, slow, fast)
if {[catch {corners::load [file join $root signoff vultar.limits.toml]} message]} {
    fail $message
}
set corners [dict create]
foreach corner [corners::names] {
    dict set corners [corners::short $corner] $corner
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
if {[catch {spice::kit} kit]} {
    fail $kit
}
need [file join $root cells vultar_binv_1 vultar_binv_1.spice]
foreach {deck used figures} $runs {
    need [file join $here $deck.sp]
    foreach short $used {
        if {![dict exists $corners $short]} {
            fail "signoff/vultar.limits.toml has no $short corner"
        }
    }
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

# RUN FOLDERS
set folders {}
foreach {deck used figures} $runs {
    set text [deck_text [file join $here $deck.sp]]
    foreach short $used {
        set corner [dict get $corners $short]
        set top "* $deck at $corner\n"
        append top [corners::models $corner $kit]
        append top ".param vdd = [corners::get $corner vdd]\n"
        append top ".control\nset num_threads=1\n.endc\n"
        append top $text
        lappend folders [spice::prepare [file join $scratch ${deck}_$short] $top]
    }
}

# SIMULATION
set began [clock milliseconds]
if {[catch {spice::run_all $folders [spice::cores]} logs]} {
    fail $logs
}

# FIGURES
set results ""
foreach {deck used figures} $runs {
    foreach short $used {
        set name ${deck}_$short
        set log [dict get $logs [file join $scratch $name]]
        set temperature [corners::get [dict get $corners $short] temp]
        if {[catch {review::figures $name $log $figures $temperature} values]} {
            fail $values
        }
        foreach figure $figures {
            lassign [dict get $values $figure] value unit
            append results "$deck $short $figure = [format %.4g $value] $unit\n"
        }
    }
}

# RESULTS
set handle [open [file join $scratch results.part] w]
puts -nonewline $handle $results
close $handle
file rename -force [file join $scratch results.part] [file join $scratch results.txt]
puts [format "%d runs, %d figures in %.1f s, written to build/review/results.txt" \
    [dict size $logs] [llength [split [string trim $results] \n]] \
    [expr {([clock milliseconds] - $began) / 1000.0}]]
