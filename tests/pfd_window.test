package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches pfd_window.tcl]
corners::load [file join $root signoff vultar.limits.toml]
set scratch [file join $root build tests pfd_window]
file delete -force $scratch
file mkdir $scratch

# The kit's .spiceinit reads PDK_ROOT from the environment of ngspice
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set kit [spice::kit]
set corner typ_1p20V_25C
set vdd [corners::get $corner vdd]
set netlist [file join $root build extracted vultar_pfd_1.spice]
set hand_model [file join $root tests cases pfd_window_model.v]
set plain_model [file join $root tests cases pfd_window_plain.v]

# HELPERS

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Exit code, standard output and standard error of the bench, run with the
# given environment
proc script_run {arguments environment} {
    global root scratch
    set messages [file join $scratch script.stderr]
    set settings [lmap {name value} $environment {string cat $name = $value}]
    set command [list env {*}$settings [info nameofexecutable] [file join $root benches pfd_window.tcl] {*}$arguments]
    set channel [open |[concat $command [list 2> $messages]]]
    set output [read $channel]
    set code 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set handle [open $messages]
    set errors [read $handle]
    close $handle
    return [list $code $output $errors]
}

proc figures_of {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line all name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Models of the corner and VDD, as sign-off's header gives them
proc header {} {
    global scratch corner vdd kit
    return [write_file [file join $scratch header.spice] "* $corner\n[corners::models $corner $kit].param vdd=$vdd\n"]
}

# Environment of the bench with an empty run folder of its own
proc bench_environment {name} {
    global scratch corner vdd netlist
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    return [list SIGNOFF_HEADER [header] SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder SIGNOFF_VDD $vdd \
        SIGNOFF_CORNER $corner]
}

proc folder_files {name} {
    global scratch
    return [lsort [lmap path [glob -nocomplain -directory [file join $scratch $name] *] {file tail $path}]]
}

# A folder for PATH that holds the stand-ins named, each as {command case},
# and links to sh and env, which the ngspice runner starts
proc stub_path {name stubs} {
    global root scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach tool {sh env} {
        file link -symbolic [file join $folder $tool] [lindex [auto_execok $tool] 0]
    }
    foreach {command case} $stubs {
        set path [file join $folder $command]
        file copy [file join $root tests cases $case] $path
        file attributes $path -permissions 0755
    }
    return $folder
}

# Environment of the bench with PATH led by stand-ins, and more settings
proc stub_environment {name stubs {settings {}}} {
    global env
    set folder [stub_path ${name}_bin $stubs]
    return [concat [bench_environment $name] [list PATH $folder:$env(PATH)] $settings]
}

# Case Liberty with these lines in place of the REF and FB markers
proc case_liberty {name ref fb {unit 1ns}} {
    global root scratch
    set handle [open [file join $root tests cases pfd_window.lib]]
    set text [read $handle]
    close $handle
    set text [string map [list "/* REF */" $ref "/* FB */" $fb {time_unit : "1ns"} "time_unit : \"$unit\""] $text]
    return [write_file [file join $scratch $name.lib] $text]
}

# Runner that takes the edge from a given gap in each sequence and counts its trials
set stub_trials 0
proc counting {least trials} {
    incr ::stub_trials [llength $trials]
    return [lmap trial $trials {expr {[lindex $trial 1] >= [dict get $least [lindex $trial 0]]}}]
}

proc search {least {low 0.4} {high 4.5} {resolution 0.02}} {
    set results [window::bisect "the stub" [list counting $least] {} [dict keys $least] $low $high $resolution]
    return [lmap sequence [dict keys $least] {window::least "the stub" $results $sequence}]
}

# SCHEDULE
test window-schedule-1 {the pair ends 3.4 ns after the clearing pair, and REF's last rise comes the gap after it} -body {
    lmap {sequence gap} {pair 0.6 fb 2.5} {
        set plan [window::schedule $sequence $gap]
        list [lmap edge [lrange [dict get $plan edges] 4 end] {lreplace $edge 0 0 [format %.3f [lindex $edge 0]]}] \
            [dict map {name time} [dict get $plan samples] {format %.3f $time}]
    }
} -result {{{{3.600 REF 1} {3.600 FB 1} {3.900 REF 0} {3.900 FB 0} {4.200 REF 1}} {start 3.500 end 7.000}}\
{{{3.600 REF 1} {4.600 REF 0} {5.600 FB 1} {5.900 FB 0} {8.100 REF 1}} {start 3.500 end 9.600 set 5.500}}}

test window-schedule-2 {a pair gap must leave REF's fall and ramp before its rise, and a gap must be a positive number} -body {
    set messages {}
    foreach {sequence gap} {pair 0.33 pair 0.329 fb 0.001 fb 0 fb 1.5x} {
        lappend messages [expr {[catch {window::schedule $sequence $gap} message] ? $message : "ok"}]
    }
    join $messages \n
} -result {ok
a gap of 0.329 ns in the pair sequence does not leave REF's fall at 0.3 ns before its rise
ok
'0' is not a gap in ns
'1.5x' is not a gap in ns}

test window-deck-1 {each pin is driven through sg13g2_inv_1 and sg13g2_buf_4 from an inverted ramp, into 300 fF on UP and DN} -body {
    set text [window::deck header.spice cells.spice netlist.spice {ref fb up dn vdd vss} 1.2 typ pair 0.6]
    set lines [split $text \n]
    list [lsearch -inline $lines VREF*] [lsearch -inline $lines XREF_INV*] [lsearch -inline $lines XREF_BUF*] \
        [lsearch -inline $lines CUP*] [lsearch -inline $lines CDN*] [lsearch -inline $lines tran*] \
        [expr {"set num_threads=1" in $lines}] [lsearch -inline $lines XDUT*]
} -result {{VREF ref_source 0 PWL(0 1.2 0.185n 1.2 0.215n 0 0.485n 0 0.515n 1.2 3.585n 1.2 3.615n 0 3.885n 0 3.915n 1.2 4.185n 1.2 4.215n 0)}\
{XREF_INV ref_bar ref_source vdd vss sg13g2_inv_1} {XREF_BUF ref ref_bar vdd vss sg13g2_buf_4} {CUP up 0 0.3p}\
{CDN dn 0 0.3p} {tran 1p 7.02n 0 3p} 1 {XDUT ref fb up dn vdd vss vultar_pfd_1}}

# BISECTION
test window-bisect-1 {the least gap of each sequence is found within 20 ps, in eight steps of two runs} -body {
    set ::stub_trials 0
    lassign [search {pair 1.6 fb 1.5}] pair fb
    list [expr {$pair >= 1.6 && $pair - 1.6 < 0.02}] [expr {$fb >= 1.5 && $fb - 1.5 < 0.02}] $::stub_trials
} -result {1 1 20}

test window-bisect-2 {an edge taken just past the lower end or exactly at the upper end is found} -body {
    lassign [search {pair 0.401 fb 4.5}] pair fb
    list [expr {$pair >= 0.401 && $pair - 0.401 < 0.02}] $fb
} -result {1 4.500}

test window-bisect-3 {an edge taken at the lower end or lost just past the upper end fails} -body {
    set messages {}
    foreach least {{pair 0.4 fb 1.5} {pair 1.6 fb 4.501}} {
        catch {search $least} message
        lappend messages $message
    }
    join $messages \n
} -result {the stub took REF's edge in the pair sequence at the bracket's lower end of 0.400 ns
the stub lost REF's edge in the fb sequence at the bracket's upper end of 4.500 ns}

test window-bisect-4 {a resolution of 2 ps is the finest, and an empty bracket fails} -body {
    lassign [search {pair 1.6 fb 1.5} 0.4 4.5 0.002] pair fb
    list $pair $fb [catch {search {pair 1.6} 0.4 4.5 0.0019} message] $message \
        [catch {search {pair 1.6} 4.5 0.4} message] $message
} -result {1.600 1.500 1 {a resolution of 0.0019 ns is under 2 ps} 1 {the bracket from 4.500 to 0.400 ns is empty}}

test window-attempt-1 {a gap tried before, or twice in one batch, runs once} -body {
    set ::stub_trials 0
    set results [window::attempt [list counting {pair 1.6}] {} {{pair 0.6} {pair 0.600} {pair 2}}]
    set results [window::attempt [list counting {pair 1.6}] $results {{pair 2.0} {pair 0.6}}]
    list $results $::stub_trials
} -result {{{pair 0.600} 0 {pair 2.000} 1} 2}

# LEAST GAP, LOST EDGES AND RATIO
test window-least-1 {the least taken gap is found first and last, over lost gaps under it} -body {
    set results {{pair 2.000} 1 {pair 0.600} 0 {pair 1.700} 1 {fb 0.500} 1 {pair 1.200} 0}
    set reversed [dict create]
    foreach key [lreverse [dict keys $results]] {
        dict set reversed $key [dict get $results $key]
    }
    list [window::least cell $results pair] [window::least cell $reversed pair]
} -result {1.700 1.700}

test window-least-2 {a gap lost over a taken one, or no gap taken, fails} -body {
    list [catch {window::least "the cell" {{pair 1.700} 1 {pair 1.750} 0 {pair 2.000} 1} pair} message] $message \
        [catch {window::least "the cell" {{pair 1.700} 0 {fb 2.000} 1} pair} message] $message
} -result {1 {the cell took REF's edge in the pair sequence at 1.700 ns but lost it at 1.750 ns}\
1 {the cell took REF's edge in no trial of the pair sequence}}

test window-lost-1 {only a trial that the model takes and the cell loses counts} -body {
    set cell {{pair 0.600} 0 {pair 1.000} 0 {pair 2.000} 1 {fb 0.300} 0 {fb 2.500} 1}
    set model {{pair 0.600} 1 {pair 1.000} 0 {pair 2.000} 1 {fb 0.300} 1 {fb 2.500} 0 {fb 0.400} 1}
    list [window::lost_edges $cell $model] [catch {window::lost_edges {{fb 0.800} 0} $model} message] $message
} -result {2 1 {the model has no trial at 0.800 ns in the fb sequence}}

test window-ratio-1 {the ratio is the least over the sequences, in either order} -body {
    set ratios [lmap {cell model} {{pair 1.6 fb 1.5} {pair 2.0 fb 1.2} {fb 1.5 pair 1.6} {fb 1.2 pair 2.0}
            {pair 1.6 fb 1.5} {pair 0.8 fb 3.0} {fb 1.5 pair 1.6} {fb 3.0 pair 0.8}} {
        format %.4f [window::gap_ratio $cell $model]
    }]
    list {*}$ratios [catch {window::gap_ratio {} {}} message] $message
} -result {0.8000 0.8000 0.5000 0.5000 1 {no sequence to take the ratio of}}

test window-widest-1 {the window is the greater least gap, in either order} -body {
    list [window::widest {pair 1.602 fb 1.538}] [window::widest {pair 1.538 fb 1.602}] \
        [window::widest {fb 1.538 pair 1.602}] [catch {window::widest {}} message] $message
} -result {1.602 1.602 1.602 1 {no sequence to take the window of}}

# LIBERTY
# The case carries min_period on UP and on another cell's pin, which must be passed over
test window-liberty-1 {min_period of REF alone, of FB alone, or the greater of both in either order} -body {
    lmap {name ref fb} {ref {min_period : 1.7;} "" fb "" {min_period : 1.9;}
            both {min_period : 1.7;} {min_period : 1.9;} other {min_period : 1.9;} {min_period : 1.7;}} {
        window::model_window [case_liberty liberty_$name $ref $fb]
    }
} -result {1.7 1.9 1.9 1.9}

test window-liberty-2 {no min_period on either pin, or no Liberty at the corner, gives the plain model} -body {
    list [window::model_window [case_liberty liberty_none "" ""]] \
        [window::model_window [file join $scratch vultar_fast_1p32V_m40C.lib]]
} -result {0 0}

test window-liberty-3 {min_period is read in the Liberty's time unit} -body {
    window::model_window [case_liberty liberty_ps {min_period : 1700;} {min_period : 1650;} 1ps]
} -result 1.7

test window-liberty-4 {a garbled, negative or unclosed min_period fails} -body {
    set messages {}
    foreach {name ref fb} {garbled {min_period : 1.7x;} "" empty "" {min_period : ;} negative "" {min_period : -1.7;}
            unclosed {min_period (1.7;} ""} {
        catch {window::model_window [case_liberty liberty_$name $ref $fb]} message
        lappend messages [regsub {^\S*/} $message {}]
    }
    join $messages \n
} -result {liberty_garbled.lib line 40: min_period of vultar_pfd_1/REF '1.7x' is not a number
liberty_empty.lib line 46: min_period of vultar_pfd_1/FB '' is not a number
liberty_negative.lib line 46: min_period of vultar_pfd_1/FB is -1.7
liberty_unclosed.lib line 40: the arguments of 'min_period' are not closed}

# NGSPICE RECORDS
set pair_record "window up_start=0.003 dn_start=0.003 up_end=1.19 dn_end=0.002 dn_peak=1.17"
set fb_record "window up_start=0.003 dn_start=0.003 up_end=0.002 dn_end=0.002 up_set=1.15 dn_peak=1.17"

proc log_folder {name text} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    if {$text ne "missing"} {
        write_file [file join $folder run.log] $text
    }
    return $folder
}

proc cell_counts {name text sequence} {
    window::counts [window::cell_record [log_folder $name $text] $name $sequence] $sequence [expr {$::vdd / 2}] $name
}

test window-log-1 {UP just over half of VDD at the end counts and just under does not} -body {
    list [cell_counts log_1 "Circuit: x\n$pair_record\n" pair] [cell_counts log_1 $fb_record fb] \
        [cell_counts log_1 [string map {up_end=1.19 up_end=0.601} $pair_record] pair] \
        [cell_counts log_1 [string map {up_end=1.19 up_end=0.599} $pair_record] pair]
} -result {1 0 1 0}

test window-log-2 {a missing log, a missing or doubled line, a missing figure or a garbled number fails} -body {
    set messages {}
    foreach text [list missing "no record" "$pair_record\n$pair_record" [string map {" up_end=1.19" ""} $pair_record] \
            [string map {up_end=1.19 up_end=1.1.9} $pair_record] $pair_record] sequence {pair pair pair pair pair fb} {
        catch {window::cell_record [log_folder log_2 $text] log_2 $sequence} message
        lappend messages [regsub {^\S*/} $message {}]
    }
    join $messages \n
} -result {run.log is missing
log_2: ngspice printed 0 window lines, not one
log_2: ngspice printed 2 window lines, not one
log_2: the line 'window up_start=0.003 dn_start=0.003 dn_end=0.002 dn_peak=1.17' has no up_end
log_2: unreadable figure 'up_end=1.1.9' in the line 'window up_start=0.003 dn_start=0.003 up_end=1.1.9 dn_end=0.002 dn_peak=1.17'
log_2: the line 'window up_start=0.003 dn_start=0.003 up_end=1.19 dn_end=0.002 dn_peak=1.17' has no up_set}

test window-counts-1 {a run whose pair did not set or clear as planned fails} -body {
    set messages {}
    foreach {text sequence} [list [string map {up_start=0.003 up_start=0.7} $pair_record] pair \
            [string map {dn_start=0.003 dn_start=0.7} $pair_record] pair [string map {up_set=1.15 up_set=0.5} $fb_record] fb \
            [string map {dn_peak=1.17 dn_peak=0.5} $pair_record] pair [string map {dn_end=0.002 dn_end=0.7} $fb_record] fb] {
        catch {cell_counts counts_1 $text $sequence} message
        lappend messages $message
    }
    join $messages \n
} -result {counts_1: UP or DN was still high before the first pair, so the clearing pair did not clear the cell
counts_1: UP or DN was still high before the first pair, so the clearing pair did not clear the cell
counts_1: REF's first rise did not set UP before FB's rise
counts_1: FB's rise did not set DN
counts_1: DN was still high at the end, so the pair was not cleared}

# ICARUS OUTPUT
test window-vvp-1 {the model's levels are read, and an unknown level, a missing line or figure fails} -body {
    set good "window up_start=0 dn_start=0 up_set=1 up_end=1 dn_end=0 dn_peak=1\npfd_window_tb.v:30: \$finish called at 9600 (1ps)"
    set messages [list [window::counts [window::model_record $good trial fb] fb 0.5 trial]]
    foreach text [list [string map {up_end=1 up_end=x} $good] "pfd_window_tb.v:30: \$finish called" \
            [string map {" up_set=1" ""} $good]] {
        catch {window::model_record $text trial fb} message
        lappend messages $message
    }
    join $messages \n
} -result {1
trial: unreadable level 'up_end=x' in the line 'window up_start=0 dn_start=0 up_set=1 up_end=x dn_end=0 dn_peak=1'
trial: vvp printed 0 window lines, not one
trial: the line 'window up_start=0 dn_start=0 up_end=1 dn_end=0 dn_peak=1' has no up_set}

# MODEL IN ICARUS
# The hand-written model holds its clear RESET_WINDOW after the pair, so its
# least gap must lie within the resolution above it

proc model_gaps {name model window} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    set context [dict create model $model window $window folder $folder]
    lassign [window::model_gaps [list window::model_trials $context] {} {pair fb}] results gaps
    return $gaps
}

test window-model-1 {the model's least gap found in Icarus is the RESET_WINDOW passed in, within 20 ps, in both sequences} -body {
    lmap window {1.2345 2.777} {
        set gaps [model_gaps model_1 $hand_model $window]
        lmap sequence {pair fb} {
            set gap [dict get $gaps $sequence]
            expr {$gap >= $window && $gap - $window <= $window::resolution ? "ok" : "$sequence $gap ns for $window ns"}
        }
    }
} -result {{ok ok} {ok ok}}

test window-model-2 {a model that takes the edge at the bracket's lower end has that end as its least gap} -body {
    model_gaps model_2 $hand_model 0.1
} -result {pair 0.400 fb 0.400}

# BENCH ON STAND-INS
# The ngspice stand-in takes REF's last edge from 1.6 ns in the pair sequence
# and from 1.5 ns in the fb sequence. Five trials of each sequence lose the
# edge: 0.4, 0.6, 1.425, 1.554 and 1.586 ns, and 0.3, 0.4, 0.8, 1.425 and 1.49 ns.

test window-stub-1 {a model that clears at once, without a Liberty window, takes every edge the cell loses} -body {
    set environment [stub_environment stub_1 {ngspice pfd_window_ngspice.tcl}]
    lassign [script_run [list -liberty [file join $scratch none.lib] -model $plain_model] $environment] code output errors
    list $code $errors $output [llength [glob -directory [file join $scratch stub_1 model] *]]
} -result {0 {} {pair_gap_ns = 1.602
fb_gap_ns = 1.5
model_pair_gap_ns = 0.4
model_fb_gap_ns = 0.3
lost_edges = 10
gap_ratio = 0.2
window_ns = 1.602
max_frequency_mhz = 624.22
model_window_ns = 0
} 25}

test window-stub-2 {a model that holds its clear for the Liberty's min_period loses what the cell loses} -body {
    set environment [stub_environment stub_2 {ngspice pfd_window_ngspice.tcl}]
    set liberty [case_liberty stub_2 {min_period : 1.65;} {min_period : 1.7;}]
    lassign [script_run [list -liberty $liberty -model $hand_model] $environment] code output errors
    set figures [figures_of $output]
    set gaps [lmap sequence {pair fb} {dict get $figures model_${sequence}_gap_ns}]
    set ratio [expr {min([lindex $gaps 0] / [dict get $figures pair_gap_ns], [lindex $gaps 1] / [dict get $figures fb_gap_ns])}]
    list $code $errors [dict get $figures model_window_ns] [dict get $figures lost_edges] \
        [lmap gap $gaps {expr {$gap >= 1.7 && $gap - 1.7 <= 0.02}}] [expr {abs([dict get $figures gap_ratio] - $ratio) < 1e-5}]
} -result {0 {} 1.7 0 {1 1} 1}

# The cell's run folders stay, with the logs that the messages quote
test window-stub-3 {a garbled or missing ngspice figure stops the bench with one line and leaves no output file} -body {
    set messages {}
    foreach mode {garbled missing} {
        set environment [stub_environment stub_3_$mode {ngspice pfd_window_ngspice.tcl} [list PFD_WINDOW_NGSPICE $mode]]
        lassign [script_run {} $environment] code output errors
        lappend messages $code $output $errors [lsearch -all -inline -not -glob [folder_files stub_3_$mode] *ps]
    }
    join $messages \n
} -result {1

pfd_window: the cell's pair_600ps: unreadable figure 'up_end=0.002.5' in the line 'window up_start=0.001 dn_start=0.001 up_end=0.002.5 dn_end=0.002 dn_peak=1.17'


1

pfd_window: the cell's pair_600ps: the line 'window up_start=0.001 dn_start=0.001 dn_end=0.002 dn_peak=1.17' has no up_end

}

test window-stub-4 {an unknown level or no line from vvp stops the bench with one line and leaves no output file} -body {
    set messages {}
    foreach mode {garbled silent} {
        set environment [stub_environment stub_4_$mode {ngspice pfd_window_ngspice.tcl vvp pfd_window_vvp.tcl} \
            [list PFD_WINDOW_VVP $mode]]
        lassign [script_run [list -liberty [file join $scratch none.lib] -model $plain_model] $environment] code output errors
        lappend messages $code $output $errors [lsearch -all -inline -not -glob [folder_files stub_4_$mode] *ps]
    }
    join $messages \n
} -result {1

pfd_window: the model's pair_600ps: unreadable level 'up_end=x' in the line 'window up_start=0 dn_start=0 up_set=1 up_end=x dn_end=0 dn_peak=1'


1

pfd_window: the model's pair_600ps: vvp printed 0 window lines, not one

}

test window-stub-5 {a Liberty window on a model without RESET_WINDOW stops the bench at iverilog and leaves no output file} -body {
    set environment [stub_environment stub_5 {ngspice pfd_window_ngspice.tcl}]
    set liberty [case_liberty stub_5 {min_period : 1.65;} ""]
    lassign [script_run [list -liberty $liberty -model $plain_model] $environment] code output errors
    list $code $output [string match "pfd_window: iverilog failed on the model's pair_600ps: *RESET_WINDOW* not found*" $errors] \
        [lsearch -all -inline -not -glob [folder_files stub_5] *ps]
} -result {1 {} 1 {}}

test window-stub-6 {a garbled Liberty stops the bench before any run} -body {
    set environment [stub_environment stub_6 {ngspice pfd_window_ngspice.tcl}]
    lassign [script_run [list -liberty [case_liberty stub_6 {min_period : 1.7x;} ""]] $environment] code output errors
    list $code $output [regsub {^pfd_window: \S*/} $errors {}] [folder_files stub_6]
} -result {1 {} {stub_6.lib line 40: min_period of vultar_pfd_1/REF '1.7x' is not a number
} {}}

# MISSING INPUTS
test window-inputs-1 {a missing ngspice, iverilog or vvp stops the bench before any run} -body {
    set messages {}
    foreach {name stubs} {tools_1 {} tools_2 {ngspice pfd_window_ngspice.tcl}
            tools_3 {ngspice pfd_window_ngspice.tcl iverilog pfd_window_vvp.tcl}} {
        set environment [concat [bench_environment $name] [list PATH [stub_path ${name}_bin $stubs]]]
        lassign [script_run {} $environment] code output errors
        lappend messages "$code $errors[folder_files $name]"
    }
    join $messages ""
} -result {1 pfd_window: ngspice is not on PATH
1 pfd_window: iverilog is not on PATH
1 pfd_window: vvp is not on PATH
}

test window-inputs-2 {a missing model, kit cell netlist or cell netlist stops the bench before any run} -body {
    set messages {}
    set environment [bench_environment inputs_2]
    lassign [script_run [list -model [file join $scratch none.v]] $environment] code output errors
    lappend messages $code [regsub {^pfd_window: \S*/} $errors {}]
    set kit_root [file join $scratch inputs_2_kit]
    file mkdir [file join $kit_root ihp-sg13g2 libs.tech ngspice]
    write_file [file join $kit_root ihp-sg13g2 libs.tech ngspice .spiceinit] ""
    lassign [script_run {} [concat $environment [list PDK_ROOT $kit_root]]] code output errors
    lappend messages $code [regsub {^pfd_window: \S*/} $errors {}]
    lassign [script_run {} [concat $environment [list SIGNOFF_NETLIST [file join $scratch none.spice]]]] code output errors
    lappend messages $code [regsub {names \S*/} $errors {names }] [folder_files inputs_2]
} -result {1 {none.v is missing
} 1 {sg13g2_stdcell.spice is missing
} 1 {pfd_window: SIGNOFF_NETLIST names none.spice, which is missing
} {}}

# CELL ON THE EXTRACTED NETLIST
# The bench's own decks of the pair sequence at 1.5 and 1.7 ns, against a
# hand-written deck that starts its pair at 3 ns with its own sources and a
# largest step of 5 ps. A scratch run of that deck lost the edge at 1.55 ns
# and took it at 1.6 and 1.65 ns.
test window-live-1 {the bench's decks and the hand-written deck both lose the pair sequence's edge at 1.5 ns and take it at 1.7 ns} -body {
    global kit netlist scratch
    set environment [bench_environment live]
    set context [dict create header [dict get $environment SIGNOFF_HEADER] \
        cells [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice] netlist $netlist \
        nodes [window::nodes $netlist] vdd $vdd corner $corner folder [dict get $environment SIGNOFF_DIR]]
    set bench [window::cell_trials $context {{pair 1.5} {pair 1.7}}]
    set folders {}
    foreach gap {1.5 1.7} {
        set text "* hand check, gap $gap ns\n.param gap = ${gap}n\n.include [header]\n"
        append text ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\n.include $netlist\n"
        append text ".include [file join $root tests cases pfd_window_hand.sp]\n"
        lappend folders [spice::prepare [file join $scratch hand_$gap] $text]
    }
    set logs [spice::run_all $folders 2]
    set hand {}
    foreach folder $folders {
        if {![regexp -line {^hand_up_end\s*=\s*(\S+)} [dict get $logs $folder] all level]} {
            error "the hand deck in $folder printed no hand_up_end"
        }
        lappend hand [expr {$level > $vdd / 2}]
    }
    list $bench $hand
} -result {{0 1} {0 1}}

cleanupTests
