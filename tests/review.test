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
    review::figures run_typ "figure q_rise_10p = nan C" {q_rise_10p} 25
} -returnCodes error -match glob -result {*nan*}

cleanupTests
