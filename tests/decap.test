package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests support.tcl]
source [file join $root doc cells decap.tcl]
set script [file join $root doc cells decap.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests decap]
file delete -force $scratch
file mkdir $scratch

# The kit's .spiceinit reads PDK_ROOT from the environment of ngspice
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

proc case {name} {
    return [file join $::cases $name]
}

proc read_case {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Exit code, merged output and whether each fragment was written, of the
# script run with an optional stand-in for ngspice
proc run_script {out fake netlists} {
    file delete -force $out
    set path $::env(PATH)
    if {$fake ne ""} {
        set folder [file join $::scratch fake_bin]
        file mkdir $folder
        set handle [open [file join $folder ngspice] w]
        puts $handle "#!/bin/sh\n$fake"
        close $handle
        file attributes [file join $folder ngspice] -permissions 0755
        set path $folder:$path
    }
    lassign [run_tool env PATH=$path [info nameofexecutable] $::script $out {*}$netlists] code output
    set output [regsub {\nchild process exited abnormally$} $output {}]
    set written [lmap netlist $netlists {
        file exists [file join $out [file rootname [file tail $netlist]]_decap.rst]
    }]
    return [list $code $output $written]
}

proc names {devices} {
    return [lmap device $devices {dict get $device name}]
}

set oxide [decap::oxide [spice::kit] tt]

# DEVICES

test devices-mixed {only devices with the gate on one rail and every other terminal on the other are decap} -body {
    set devices [decap::devices [case decap_mixed.sp] decap_mixed]
    list [names $devices] [lmap device $devices {
        format "%.3f %.3f %d" [dict get $device w] [dict get $device l] [dict get $device m]
    }]
} -result {{XDN xdp} {{0.390 0.400 2} {1.120 0.360 1}}}

test devices-none {a cell without decap gives no devices} -body {
    decap::devices [case decap_none.sp] decap_none
} -result {}

test devices-unended {a subcircuit without .ends fails} -body {
    decap::devices [case decap_unended.sp] decap_unended
} -returnCodes error -match glob -result {decap: *has no .ends}

test devices-no-width {a decap without w fails} -body {
    decap::devices [case decap_no_width.sp] decap_no_width
} -returnCodes error -match glob -result {decap: *XDN has no w}

test devices-missing {a missing netlist fails} -body {
    decap::devices [case decap_nothing.sp] decap_nothing
} -returnCodes error -match glob -result {decap: *decap_nothing.sp is missing}

# OXIDE

# Hand check: Cox = 3.9 x 8.854e-12 F/m / toxo, with toxo 2.2404 nm (nmos)
# and 1.9704 nm (pmos) read off the kit's model cards
test oxide-nmos {Cox of sg13_lv_nmos at tt is 15.41 fF/um2} -body {
    format %.2f [dict get $oxide sg13_lv_nmos cox]
} -result 15.41

test oxide-pmos {Cox of sg13_lv_pmos at tt is 17.53 fF/um2} -body {
    format %.2f [dict get $oxide sg13_lv_pmos cox]
} -result 17.53

test oxide-no-section {a process without a section in cornerMOSlv.lib fails} -body {
    decap::oxide [spice::kit] nokit
} -returnCodes error -match glob -result {decap: *has no section mos_nokit}

test hand-mixed {Cox x W x L x m of each decap} -body {
    set devices [decap::devices [case decap_mixed.sp] decap_mixed]
    lmap value [decap::hand $devices $oxide] {format %.3f $value}
} -result {4.809 7.066}

# RUN LOG

test measured-two {each device's line gives its capacitance in fF} -body {
    lmap value [decap::measured "decap index=2 farad=4.4e-15\ndecap index=1 farad=1.94E-15\n" 2 here] {
        format %.3f $value
    }
} -result {1.940 4.400}

test measured-missing {a device without its line fails} -body {
    decap::measured "decap index=1 farad=1.94e-15\n" 2 here
} -returnCodes error -result {decap: the run gives no capacitance for device 2 (see here/run.log)}

test measured-garbled {an unreadable capacitance fails} -body {
    decap::measured "decap index=1 farad=1.9x4e-15\n" 1 here
} -returnCodes error -match glob -result {decap: unreadable figure 'farad=1.9x4e-15'*}

test measured-twice {a device reported twice fails} -body {
    decap::measured "decap index=1 farad=1e-15\ndecap index=1 farad=2e-15\n" 1 here
} -returnCodes error -result {decap: device 1 is reported twice (see here/run.log)}

test measured-negative {a negative capacitance fails} -body {
    decap::measured "decap index=1 farad=-1e-15\n" 1 here
} -returnCodes error -match glob -result {decap: device 1 has a capacitance of*}

test measured-extra {a device the deck does not hold fails} -body {
    decap::measured "decap index=1 farad=1e-15\ndecap index=3 farad=1e-15\n" 1 here
} -returnCodes error -match glob -result {decap: the run reports 2 devices, not 1*}

# AGREEMENT

test check-low-edge {a run at the lower bound passes} -body {
    decap::check cell 0.5 1.0
} -result 0.5

test check-low {a run just under half of Cox x W x L fails} -body {
    decap::check cell 0.499 1.0
} -returnCodes error -match glob -result {decap: cell: the run gives 0.499 fF*outside 0.50 to 1.00}

test check-high {a run just over Cox x W x L fails} -body {
    decap::check cell 1.001 1.0
} -returnCodes error -match glob -result {decap: cell: *outside 0.50 to 1.00}

test check-half-area {vultar_binv_1's run (6.33 fF) against half its 9.81 fF fails} -body {
    decap::check vultar_binv_1 6.33 [expr {9.81 / 2}]
} -returnCodes error -match glob -result {*outside*}

test check-double-area {vultar_binv_1's run (6.33 fF) against twice its 9.81 fF fails} -body {
    decap::check vultar_binv_1 6.33 [expr {9.81 * 2}]
} -returnCodes error -match glob -result {*outside*}

# SCRIPT

test script-no-output {ngspice that prints nothing fails and writes no fragment} -body {
    run_script [file join $scratch out] {exit 0} [list [case decap_mixed.sp] [case decap_none.sp]]
} -match glob -result {1 {decap: the run gives no capacitance for device 1*} {0 0}}

test script-garbled {a garbled ngspice line fails and writes no fragment} -body {
    run_script [file join $scratch out] {echo "decap index=1 farad=4.8e-15"; echo "decap index=2 farad=7e-1S"} \
        [list [case decap_mixed.sp]]
} -match glob -result {1 {decap: unreadable figure 'farad=7e-1S'*} 0}

test script-ngspice-error {an ngspice error fails and writes no fragment} -body {
    run_script [file join $scratch out] {echo "Error: no such vector v1"; exit 1} [list [case decap_mixed.sp]]
} -match glob -result {1 {decap: ngspice failed in *} 0}

test script-double {a run of twice Cox x W x L fails and writes no fragment} -body {
    run_script [file join $scratch out] {echo "decap index=1 farad=9.6e-15"; echo "decap index=2 farad=14.1e-15"} \
        [list [case decap_mixed.sp]]
} -match glob -result {1 {decap: decap_mixed: the run gives 23.7 fF against Cox x W x L of 11.9 fF, 2.00 of it*} 0}

test script-none {a cell without decap is reported as such, not as a figure} -body {
    lassign [run_script [file join $scratch out] {exit 1} [list [case decap_none.sp]]] code output written
    set text [read_case [file join $scratch out decap_none_decap.rst]]
    list $code $output $written [string match "*decap_none contains no decap.*" $text] [string match "*fF*" $text]
} -result {0 {decap: decap_none has no decap} 1 1 0}

test script-twice {a cell given twice fails} -body {
    run_script [file join $scratch out] {exit 1} [list [case decap_none.sp] [case decap_none.sp]]
} -result {1 {decap: decap_none is given twice} {0 0}}

# One real AC run, on vultar_binv_1's schematic: 1.12 um x 0.5 um of
# sg13_lv_pmos, 9.81 fF of Cox x W x L
test script-binv {the run on vultar_binv_1's schematic agrees with Cox x W x L and the fragment shows both} -body {
    set netlist [file join $scratch vultar_binv_1.spice]
    file copy -force [file join $root cells vultar_binv_1 vultar_binv_1.spice] $netlist
    lassign [run_script [file join $scratch out] "" [list $netlist]] code output written
    set text [read_case [file join $scratch out vultar_binv_1_decap.rst]]
    list $code $written [regexp {vultar_binv_1: (\S+) fF from the run, 9.81 fF} $output all run] \
        [expr {$run > 4.9 && $run < 9.81}] [string match "*XMD*1.120*0.500*0.560*9.81*$run*" $text] \
        [string match "*Generated by doc/cells/decap.tcl (tclsh doc/cells/decap.tcl at*commit*" $text]
} -result {0 1 1 1 1 1}

cleanupTests
