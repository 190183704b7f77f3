package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study review run.tcl]
set scratch [file join $root build tests review]
file delete -force $scratch
file mkdir $scratch

set log {
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
figure q_rise_10p = 2.59e-14 C
figure q_fall_10p = 1.25e-14 C
}

test review-1 {figures are read with their units} -body {
    review::figures run_typ $log {q_rise_10p q_fall_10p} 25
} -result {q_rise_10p {2.59e-14 C} q_fall_10p {1.25e-14 C}}

test review-2 {an ngspice error line fails the run} -body {
    review::figures run_typ "$log\nError: no such vector q" {q_rise_10p q_fall_10p} 25
} -returnCodes error -match glob -result {run_typ: Error: no such vector q*}

test review-3 {a run at another temperature fails} -body {
    review::figures run_fast $log {q_rise_10p q_fall_10p} -40
} -returnCodes error -result {run_fast ran at 25.000000 C, not -40 C}

test review-4 {an unreadable value fails} -body {
    review::figures run_typ "figure q_rise_10p = 2.5.9 C" {q_rise_10p} 25
} -returnCodes error -match glob -result {*q_rise_10p is unreadable*}

test review-5 {a value without its unit fails} -body {
    review::figures run_typ "figure q_rise_10p = 2.59e-14" {q_rise_10p} 25
} -returnCodes error -match glob -result {*q_rise_10p is unreadable*}

test review-6 {a figure that no run expects fails} -body {
    review::figures run_typ $log {q_rise_10p} 25
} -returnCodes error -match glob -result {*q_fall_10p is not one the driver expects*}

test review-7 {a figure printed twice fails} -body {
    review::figures run_typ "$log\nfigure q_rise_10p = 1 C" {q_rise_10p q_fall_10p} 25
} -returnCodes error -match glob -result {*printed twice*}

test review-8 {a missing figure fails} -body {
    review::figures run_typ $log {q_rise_10p q_fall_10p q_rise_110p} 25
} -returnCodes error -match glob -result {*q_rise_110p is missing*}

test review-9 {a NaN figure fails} -body {
    review::figures run_typ "$log\nfigure q_rise_110p = nan C" {q_rise_10p q_fall_10p q_rise_110p} 25
} -returnCodes error -result {run_typ: figure q_rise_110p = nan C (see build/review/run_typ/run.log)}

test review-10 {a NaN measurement outside the figure lines fails} -body {
    review::figures run_typ "$log\ncharge              =  nan from=  1.10000e-10 to=  3.10000e-09" \
        {q_rise_10p q_fall_10p} 25
} -returnCodes error -result {run_typ: charge              =  nan from=  1.10000e-10 to=  3.10000e-09 (see build/review/run_typ/run.log)}

# TEMPERATURE

proc log_at {temperature} {
    return "Doing analysis at TEMP = $temperature and TNOM = 27.000000\nfigure q_rise_10p = 2.59e-14 C"
}

test review-11 {a run at -40 C passes a check at -40 C} -body {
    review::figures run_fast [log_at -40.000000] {q_rise_10p} -40
} -result {q_rise_10p {2.59e-14 C}}

test review-12 {a run at -40 C fails a check at 40 C} -body {
    review::figures run_fast [log_at -40.000000] {q_rise_10p} 40
} -returnCodes error -result {run_fast ran at -40.000000 C, not 40 C}

test review-13 {a run 0.005 C off passes} -body {
    review::figures run_typ [log_at 25.005000] {q_rise_10p} 25
} -result {q_rise_10p {2.59e-14 C}}

test review-14 {a run 0.02 C off fails} -body {
    review::figures run_typ [log_at 25.020000] {q_rise_10p} 25
} -returnCodes error -result {run_typ ran at 25.020000 C, not 25 C}

test review-15 {every analysis of a run is checked} -body {
    review::figures run_typ "[log_at 25.000000]\n[string map {q_rise_10p q_fall_10p} [log_at 27.000000]]" \
        {q_rise_10p q_fall_10p} 25
} -returnCodes error -result {run_typ ran at 27.000000 C, not 25 C}

test review-16 {a log without an analysis temperature fails} -body {
    review::figures run_typ "figure q_rise_10p = 2.59e-14 C" {q_rise_10p} 25
} -returnCodes error -result {run_typ: no "Doing analysis at TEMP" line, so its temperature cannot be checked (see build/review/run_typ/run.log)}

test review-17 {an unreadable analysis temperature fails} -body {
    review::figures run_typ [log_at 2-5.000000] {q_rise_10p} 25
} -returnCodes error -result {run_typ: analysis temperature is unreadable: Doing analysis at TEMP = 2-5.000000 and TNOM = 27.000000}

# DRIVER
# The driver's own steps on its runs and on a stub deck, without ngspice
set limits [file join $root signoff vultar.limits.toml]
set deck_folder [file join $root study review]

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

write_file [file join $scratch stub.sp] "* stub deck\n.include ../extracted/stub.spice\nVVDD VDD 0 {vdd}\n.end\n"
set stub_runs {stub {typ fast} {q_rise_10p}}

test review-driver-1 {the driver's runs find every deck and every corner they name} -body {
    set corners [review::corner_table $limits]
    list [dict keys $corners] [review::check_runs [review::runs] $corners $deck_folder] [llength [review::runs]]
} -result {{typ slow fast} {} 15}

test review-driver-2 {a run at a corner that the table lacks fails} -body {
    review::check_runs {case3_charge {typ hot} {}} [review::corner_table $limits] $deck_folder
} -returnCodes error -result {review: signoff/vultar.limits.toml has no hot corner}

test review-driver-3 {a run whose deck is missing fails} -body {
    review::check_runs {absent {typ} {}} [review::corner_table $limits] $deck_folder
} -returnCodes error -match glob -result {review: */study/review/absent.sp is missing}

test review-driver-4 {each run folder holds the corner's models, temperature and VDD, and the deck's netlist by its whole path} -body {
    set folders [review::folders $stub_runs [review::corner_table $limits] $scratch $scratch [spice::kit]]
    set handle [open [file join [lindex $folders 1] top.sp]]
    set text [read $handle]
    close $handle
    list [lmap folder $folders {file tail $folder}] [lindex [split $text \n] 0] \
        [regexp -line {^\.lib \S+/cornerMOSlv.lib mos_ff$} $text] [regexp -line {^\.temp -40$} $text] \
        [regexp -line {^\.param vdd = 1.32$} $text] \
        [regexp -line "^\\.include [file join [file dirname $scratch] extracted stub.spice]\$" $text]
} -result {{stub_typ stub_fast} {* stub at fast_1p32V_m40C} 1 1 1 1}

proc stub_logs {typical fast} {
    return [dict create [file join $::scratch stub_typ] [log_at $typical] [file join $::scratch stub_fast] [log_at $fast]]
}

test review-driver-5 {every figure of every run is a line of the results} -body {
    review::results $stub_runs [review::corner_table $limits] $scratch [stub_logs 25.000000 -40.000000]
} -result {stub typ q_rise_10p = 2.59e-14 C
stub fast q_rise_10p = 2.59e-14 C
}

test review-driver-6 {a run read at the other corner's temperature fails, whichever it is} -body {
    set corners [review::corner_table $limits]
    set messages {}
    foreach pair {{-40.000000 -40.000000} {25.000000 25.000000}} {
        catch {review::results $stub_runs $corners $scratch [stub_logs {*}$pair]} message
        lappend messages $message
    }
    set messages
} -result {{review: stub_typ ran at -40.000000 C, not 25 C} {review: stub_fast ran at 25.000000 C, not -40 C}}

test review-driver-7 {a run without its log fails} -body {
    review::results $stub_runs [review::corner_table $limits] $scratch [dict remove [stub_logs 25.000000 -40.000000] \
        [file join $scratch stub_fast]]
} -returnCodes error -result {review: stub_fast left no log}

cleanupTests
