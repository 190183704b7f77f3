set review_folder [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $review_folder]] char corners.tcl]
source [file join [file dirname [file dirname $review_folder]] char spice.tcl]
source [file join $review_folder figures.tcl]

namespace eval review {
    variable here $::review_folder
    variable root [file dirname [file dirname $::review_folder]]
    variable scratch [file join $root build review]
    variable extracted [file join $root build extracted vultar_binv_1.spice]
    variable layout [file join $root build gds vultar_binv_1.gds]
}

proc review::fail {message} {
    error "review: $message"
}

proc review::need {path} {
    if {![file readable $path]} {
        fail "[file normalize $path] is missing"
    }
}

proc review::grid {names suffixes} {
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
proc review::deck_text {path scratch} {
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
proc review::corner_table {limits} {
    if {[catch {corners::load $limits} message]} {
        fail $message
    }
    set corners [dict create]
    foreach corner [corners::names] {
        dict set corners [corners::short $corner] $corner
    }
    return $corners
}

# RUNS
# deck, corners, figures it must print
proc review::runs {} {
    set sweep {10f 20f 50f 80f 85f 90f 95f 100f 200f 240f 260f 280f 300f 500f 1p 2p 5p}
    return [list \
        case2_load_sweep {typ slow fast} [grid {q2_ic_peak q1_ic_peak} $sweep] \
        case2_schematic {fast} [grid {q2_ic_peak q1_ic_peak} {80f 85f 90f 95f 100f}] \
        case2_clamp {typ fast} {q2_ic_y_high q2_ib_y_high q1_ic_y_low q1_ib_y_low} \
        case3_charge {typ} [concat [grid {q_fall q_rise} {10p 110p}] \
            {decap_at_vdd decap_average decap_density decap_needed decap_area_needed}] \
        case4_supply {fast} [grid {ivss_peak bounce ivdd_peak droop} {85f_10p 85f_110p 2p_10p 2p_110p}] \
    ]
}

# Every deck of the runs is in the deck folder, and every corner it names
# is in the table
proc review::check_runs {runs corners deck_folder} {
    foreach {deck used figures} $runs {
        need [file join $deck_folder $deck.sp]
        foreach short $used {
            if {![dict exists $corners $short]} {
                fail "signoff/vultar.limits.toml has no $short corner"
            }
        }
    }
}

# RUN FOLDERS
# One folder per deck and corner, each with the corner's models and VDD
# ahead of the deck
proc review::folders {runs corners deck_folder scratch kit} {
    set folders {}
    foreach {deck used figures} $runs {
        set text [deck_text [file join $deck_folder $deck.sp] $scratch]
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
    return $folders
}

# FIGURES
# One line per figure of every run, from the logs of the run folders
proc review::results {runs corners scratch logs} {
    set results ""
    foreach {deck used figures} $runs {
        foreach short $used {
            set name ${deck}_$short
            set folder [file join $scratch $name]
            if {![dict exists $logs $folder]} {
                fail "$name left no log"
            }
            set temperature [corners::get [dict get $corners $short] temp]
            if {[catch {figures $name [dict get $logs $folder] $figures $temperature} values]} {
                fail $values
            }
            foreach figure $figures {
                lassign [dict get $values $figure] value unit
                append results "$deck $short $figure = [format %.4g $value] $unit\n"
            }
        }
    }
    return $results
}

proc review::main {} {
    variable here
    variable root
    variable scratch
    variable extracted
    variable layout
    file delete -force [file join $scratch results.txt] [file join $scratch results.part]

    # The kit's .spiceinit reads PDK_ROOT from the environment of ngspice
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }

    set corners [corner_table [file join $root signoff vultar.limits.toml]]
    set runs [runs]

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
    check_runs $runs $corners $here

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

    # SIMULATION
    set folders [folders $runs $corners $here $scratch $kit]
    set began [clock milliseconds]
    if {[catch {spice::run_all $folders [spice::cores]} logs]} {
        fail $logs
    }
    set results [results $runs $corners $scratch $logs]

    # RESULTS
    set handle [open [file join $scratch results.part] w]
    puts -nonewline $handle $results
    close $handle
    file rename -force [file join $scratch results.part] [file join $scratch results.txt]
    puts [format "%d runs, %d figures in %.1f s, written to build/review/results.txt" \
        [dict size $logs] [llength [split [string trim $results] \n]] \
        [expr {([clock milliseconds] - $began) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {review::main} message]} {
        puts stderr [expr {[string match "review: *" $message] ? $message : "review: $message"}]
        exit 1
    }
}
