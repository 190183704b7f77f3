source [file join [file dirname [info script]] .. tech template.tcl]

namespace eval vultar {
    # Sizes in um. A width is the device's total; wide devices are folded.
    variable binv_defaults {
        nx_up    1
        nx_down  1
        w_re     1.80
        l_re     0.50
        length   0.13
        w_mpi    0.84
        w_mni    0.42
        w_mpb    1.12
        w_mnb    0.74
        w_mp1    1.12
        w_mn1    0.47
        w_mp2    1.12
        w_mn2    0.74
        w_mpf    0.44
        w_mnf    0.50
        w_mp3    6.00
        w_mn3    3.00
        l_decap  0.50
        sites    0
    }

    # Widest finger of each row; the input inverter's pad above its PMOS
    # shortens that row
    variable mos_row
    variable binv_rows [dict create \
        p [expr {round(1000 * ($mos_row(p_top_max) - $mos_row(p_bottom))) / 1000.0}] \
        n [expr {round(1000 * ($mos_row(n_top) - $mos_row(n_bottom_min))) / 1000.0}] \
        p_pad [expr {round(1000 * ($mos_row(y_above_max) - $mos_row(above_gap) - $mos_row(p_bottom))) / 1000.0}]]
    variable binv_min_width 0.30   ;# least diffusion that holds a contact: Cnt.a and twice Cnt.c
    variable binv_min_length 0.13
    variable binv_nx_max 4
    variable rppd_min 0.50
    variable rppd_max_length 0.72   ;# the upper head and E wire keep the wide-metal space from the middle rail (M1.e)
}

# PARAMETER CHECKS

proc vultar::binv_fail {message} {
    error "vultar::binv: $message"
}

proc vultar::binv_check {params} {
    variable binv_defaults
    variable binv_min_width
    variable binv_min_length
    variable binv_nx_max
    variable rppd_min
    foreach key [dict keys $params] {
        if {![dict exists $binv_defaults $key]} {
            binv_fail "unknown parameter $key"
        }
    }
    foreach key {nx_up nx_down} {
        set nx [dict get $params $key]
        if {![string is integer -strict $nx] || $nx < 1 || $nx > $binv_nx_max} {
            binv_fail "$key = $nx is outside 1..$binv_nx_max"
        }
    }
    set sites [dict get $params sites]
    if {![string is integer -strict $sites] || $sites < 0} {
        binv_fail "sites = $sites must be a whole number (0 sizes the cell to fit)"
    }
    foreach key [dict keys $binv_defaults] {
        if {$key in {nx_up nx_down sites}} {
            continue
        }
        set value [dict get $params $key]
        if {![string is double -strict $value]} {
            binv_fail "$key = $value is not a number"
        }
        if {![on_grid $value]} {
            binv_fail "$key = $value um is off the 0.005 um grid"
        }
        if {[string match w_m* $key] && $value < $binv_min_width - 1e-9} {
            binv_fail "$key = $value um is under $binv_min_width um, the least diffusion that holds a contact"
        }
        if {$key in {length l_decap} && $value < $binv_min_length - 1e-9} {
            binv_fail "$key = $value um is under the kit's minimum length of $binv_min_length um"
        }
    }
    foreach key {w_re l_re} {
        if {[dict get $params $key] < $rppd_min - 1e-9} {
            binv_fail "$key = [dict get $params $key] um is under the rppd minimum of $rppd_min um"
        }
    }
    variable rppd_max_length
    if {[dict get $params l_re] > $rppd_max_length + 1e-9} {
        binv_fail "l_re = [dict get $params l_re] um does not fit under the middle rail (at most $rppd_max_length um)"
    }
    binv_plan $params
}

# Name of the rppd cell that layout/rppd.py writes for w and l in um
proc vultar::rppd_name {w l} {
    set words {}
    foreach value [list $w $l] {
        set text [format %.3f $value]
        if {[string index $text end] eq "0"} {
            set text [string range $text 0 end-1]
        }
        lappend words [string map {. p} $text]
    }
    return rppd_w[lindex $words 0]_l[lindex $words 1]
}

# FOLDING
# A pair of strips with common gates gets the fewest fingers that keep both
# within their rows, each finger on the grid

proc vultar::binv_fingers {name w_p p_max w_n n_max} {
    variable binv_min_width
    set least [expr {max(int(ceil($w_p / $p_max - 1e-9)), int(ceil($w_n / $n_max - 1e-9)), 1)}]
    for {set nf $least} {$nf < $least + 8} {incr nf} {
        set finger_p [expr {double($w_p) / $nf}]
        set finger_n [expr {double($w_n) / $nf}]
        if {[on_grid $finger_p] && [on_grid $finger_n]
                && $finger_p >= $binv_min_width - 1e-9 && $finger_n >= $binv_min_width - 1e-9} {
            return [list $nf [expr {round($finger_p * 1000) / 1000.0}] [expr {round($finger_n * 1000) / 1000.0}]]
        }
    }
    binv_fail "$name: no finger count from $least splits [format %.3f $w_p] and [format %.3f $w_n] um into fingers on the 0.005 um grid"
}

# Finger counts and widths of every strip, as a dict by strip name
proc vultar::binv_plan {params} {
    variable binv_rows
    dict with binv_rows {}
    dict with params {}
    set plan [dict create]
    dict set plan input  [binv_fingers "w_mpi and w_mni" $w_mpi $p_pad $w_mni $n]
    dict set plan buffer [binv_fingers "w_mpb and w_mnb" $w_mpb $p $w_mnb $n]
    dict set plan shunt  [binv_fingers "w_mp3 and w_mn3" $w_mp3 $p $w_mn3 $n]
    dict set plan base1  [binv_fingers "w_mp1 and w_mn1" $w_mp1 $p $w_mn1 $n]
    dict set plan base2  [binv_fingers "w_mp2 and w_mn2" $w_mp2 $p $w_mn2 $n]
    dict set plan feedback [binv_fingers "w_mpf and w_mnf" $w_mpf $p $w_mnf $n]
    return $plan
}

# SCHEMATIC

proc vultar::binv_netlist {cell args} {
    variable binv_defaults
    set params [dict merge $binv_defaults $args]
    binv_check $params
    dict with params {}
    set mos {{name drain gate source bulk type width length} {
        return "X$name $drain $gate $source $bulk sg13_lv_${type}mos w=[format %g $width]u l=[format %g $length]u ng=1 m=1\n"
    }}
    set text "* $cell schematic, full-swing BiCMOS inverter, generated by vultar::binv_netlist\n"
    append text ".subckt $cell A Y VDD VSS\n"
    append text [apply $mos MPI AN A VDD VDD p $w_mpi $length] [apply $mos MNI AN A VSS VSS n $w_mni $length]
    append text [apply $mos MPB AB AN VDD VDD p $w_mpb $length] [apply $mos MNB AB AN VSS VSS n $w_mnb $length]
    append text [apply $mos MP1 B1 AB VDD VDD p $w_mp1 $length] [apply $mos MN1 B1 AB Y VSS n $w_mn1 $length]
    append text "XQ1 VDD B1 E1 VSS npn13G2 Nx=$nx_up\n"
    append text "XR1 E1 Y VDD rppd w=[format %g [expr {$w_re * $nx_up}]]u l=[format %g $l_re]u\n"
    append text [apply $mos MP2B X YN VDD VDD p $w_mp2 $length] [apply $mos MP2A B2 AN X VDD p $w_mp2 $length]
    append text [apply $mos MN2 B2 AN VSS VSS n $w_mn2 $length] [apply $mos MN2F B2 YN VSS VSS n $w_mn2 $length]
    append text "XQ2 Y B2 E2 VSS npn13G2 Nx=$nx_down\n"
    append text "XR2 E2 VSS VDD rppd w=[format %g [expr {$w_re * $nx_down}]]u l=[format %g $l_re]u\n"
    append text [apply $mos MPF YN Y VDD VDD p $w_mpf $length] [apply $mos MNF YN Y VSS VSS n $w_mnf $length]
    append text [apply $mos MP3 Y AB VDD VDD p $w_mp3 $length] [apply $mos MN3 Y AB VSS VSS n $w_mn3 $length]
    set finger_p [lindex [dict get [binv_plan $params] base2] 1]
    append text "XMD VDD VSS VDD VDD sg13_lv_pmos w=[format %g $finger_p]u l=[format %g $l_decap]u ng=1 m=1\n"
    append text ".ends $cell\n"
    return $text
}
