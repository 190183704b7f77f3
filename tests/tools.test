package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests tools]
source [file join $root tests support.tcl]

# A PATH of links to every command on this one but the hidden ones
proc hidden_path {name hidden} {
    global scratch env
    set bin [file join $scratch $name bin]
    file delete -force $bin
    file mkdir $bin
    foreach folder [split $env(PATH) :] {
        foreach path [glob -nocomplain -directory $folder *] {
            set command [file tail $path]
            if {$command in $hidden || [file exists [file join $bin $command]]} {
                continue
            }
            if {[file isfile $path] && [file executable $path]} {
                file link -symbolic [file join $bin $command] $path
            }
        }
    }
    return $bin
}

# Copy of the Makefile and the package list, with a list of our own if given
proc project_copy {name {list ""}} {
    global root scratch
    set copy [file join $scratch $name project]
    file delete -force $copy
    file mkdir [file join $copy tech]
    file copy [file join $root Makefile] $copy
    file copy [file join $root tech tools.sh] [file join $copy tech]
    if {$list eq ""} {
        file copy [file join $root packages.txt] $copy
    } else {
        file copy [file join $root tests cases $list] [file join $copy packages.txt]
    }
    return $copy
}

# Exit code and output of a command run in a folder, with the given PATH
proc tools_run {folder path args} {
    set status [catch {exec env PATH=$path sh -c "cd '$folder' && exec \"\$@\"" tools {*}$args </dev/null 2>@1} output options]
    if {!$status} {
        return [list 0 $output]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list [lindex [dict get $options -errorcode] 2] $output]
}

test tools-1 {make without gnuplot, unable to install it, stops with one line naming it} -body {
    set bin [hidden_path make {gnuplot apt-get}]
    set copy [project_copy make]
    lassign [tools_run $copy $bin make -n views] code output
    set lines [split [string trim $output] \n]
    list [expr {$code != 0}] [llength $lines] [string match {*tools: gnuplot missing; install with: apt-get install gnuplot-nox*} [lindex $lines 0]]
} -result {1 1 1}

test tools-2 {make test stops the same way} -body {
    set bin [hidden_path make_test {gnuplot apt-get}]
    set copy [project_copy make_test]
    lassign [tools_run $copy $bin make -n test] code output
    list [expr {$code != 0}] [llength [split [string trim $output] \n]] [string match {*gnuplot missing*} $output]
} -result {1 1 1}

test tools-3 {make clean needs no tools} -body {
    set bin [hidden_path clean {gnuplot apt-get}]
    set copy [project_copy clean]
    lassign [tools_run $copy $bin make -n clean] code output
    list $code $output
} -result {0 {rm -rf build}}

test tools-4 {a missing tool of the machine image is named as such} -body {
    set bin [hidden_path image {magic apt-get}]
    set copy [project_copy image]
    lassign [tools_run $copy $bin sh tech/tools.sh] code output
    list $code $output
} -result {1 {tools: magic missing, which come with the machine image and not from Debian}}

test tools-5 {every tool present prints nothing} -body {
    set copy [project_copy present]
    tools_run $copy $env(PATH) sh tech/tools.sh
} -result {0 {}}

test tools-6 {a line of three words is refused} -body {
    set copy [project_copy three tools_three_words.txt]
    tools_run $copy $env(PATH) sh tech/tools.sh
} -match glob -result {1 {tools: unreadable line in *packages.txt: tcl tclsh extra}}

test tools-7 {a missing package list is named} -body {
    set copy [project_copy nolist]
    file delete [file join $copy packages.txt]
    lassign [tools_run $copy $env(PATH) sh tech/tools.sh] code output
    list $code [string match {tools: the package list *packages.txt is missing} $output]
} -result {1 1}

test tools-8 {the list names gnuplot and every command the tests start} -body {
    set handle [open [file join $root packages.txt]]
    set commands {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([^#\s]\S*)\s+(\S+)} $line all package command]} {
            lappend commands $command
        }
    }
    close $handle
    lmap command {tclsh make patch taskset git gnuplot magic klayout ngspice iverilog vvp netgen openroad sta signoff} {
        expr {$command in $commands}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

cleanupTests
