package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study review figures.tcl]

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

cleanupTests
