source [file join [file dirname [info script]] mos.tcl]

namespace eval vultar {
    variable pfd_flip 0

    # Heights in the lower row; the upper row mirrors them about y = 3.78
    variable pfd
    set pfd(n_top)      1.22
    set pfd(p_bottom)   2.06
    set pfd(n_narrow)   0.42
    set pfd(n_wide)     0.74
    set pfd(p_narrow)   0.84
    set pfd(p_wide)     1.12
    set pfd(y_low)      1.46 ;# lower wire between the rows
    set pfd(y_high)     1.80 ;# upper wire between the rows
    set pfd(y_track)    2.60 ;# wire along the middle of the PMOS row
    set pfd(y_pvia)     2.20 ;# Via1 over a PMOS gate
    set pfd(y_nvia)     1.01 ;# Via1 over an NMOS gate or contact
    set pfd(y_m2)       2.90 ;# Metal2 of M and SB
    set pfd(y_reset)    0.55 ;# Metal2 of RST
    set pfd(p_low_top)  2.29 ;# PMOS contact below the track
    set pfd(p_high_low) 2.93 ;# PMOS contact above the track
}

# DRAWING IN EITHER ROW

proc vultar::pfd_y {y} {
    variable T
    variable pfd_flip
    if {$pfd_flip} {
        return [expr {$T(height) - $y}]
    }
    return $y
}

proc vultar::pfd_rect {type x1 y1 x2 y2} {
    rect $type $x1 [pfd_y $y1] $x2 [pfd_y $y2]
}

proc vultar::pfd_wire {layer width x1 y1 x2 y2} {
    wire $layer $width $x1 [pfd_y $y1] $x2 [pfd_y $y2]
}

proc vultar::pfd_via {x y} {
    via1 $x [pfd_y $y]
}

# Poly contact with a landing pad as high as the cut, so that two wires pass
# between the MOS rows
proc vultar::pfd_pcont {x y} {
    pfd_rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    pfd_rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    pfd_rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# A box in the lower row as drawn in the upper row
proc vultar::pfd_mirror {box} {
    variable T
    lassign $box x1 y1 x2 y2
    return [list $x1 [expr {$T(height) - $y2}] $x2 [expr {$T(height) - $y1}]]
}

# MOS ROWS

# Diffusion of width w against the middle lane: NMOS below it, PMOS above
proc vultar::pfd_diff {kind x1 x2 w} {
    variable pfd
    if {$kind eq "n"} {
        pfd_rect ndiff $x1 [expr {$pfd(n_top) - $w}] $x2 $pfd(n_top)
    } else {
        pfd_rect pdiff $x1 $pfd(p_bottom) $x2 [expr {$pfd(p_bottom) + $w}]
    }
}

# Contact column on a diffusion of width w. A PMOS contact is drawn whole,
# or only below or above the track that runs along the middle of the row.
proc vultar::pfd_contact {kind x w {part whole}} {
    variable pfd
    variable rule
    if {$kind eq "n"} {
        set type ndc
        set y1 [expr {$pfd(n_top) - $w + $rule(diff_cont)}]
        set y2 [expr {$pfd(n_top) - $rule(diff_cont)}]
    } else {
        set type pdc
        set y1 [expr {$pfd(p_bottom) + $rule(diff_cont)}]
        set y2 [expr {$pfd(p_bottom) + $w - $rule(diff_cont)}]
        switch -- $part {
            low {set y2 $pfd(p_low_top)}
            high {set y1 $pfd(p_high_low)}
        }
    }
    set half [expr {$rule(cont) / 2.0}]
    pfd_rect $type [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    pfd_rect m1 [expr {$x - $half}] [expr {$y1 - $rule(metal_end)}] \
        [expr {$x + $half}] [expr {$y2 + $rule(metal_end)}]
}

# Gate column from below the NMOS to above the PMOS
proc vultar::pfd_gate {x length n_width p_width} {
    variable pfd
    variable rule
    pfd_rect poly [expr {$x - $length / 2.0}] [expr {$pfd(n_top) - $n_width - $rule(poly_end)}] \
        [expr {$x + $length / 2.0}] [expr {$pfd(p_bottom) + $p_width + $rule(poly_end)}]
}

proc vultar::pfd_vss {x} {
    variable T
    variable pfd
    pfd_wire m1 0.16 $x $T(vss_low_y) $x [expr {$pfd(n_top) - 0.2}]
}

proc vultar::pfd_vdd {x w} {
    variable T
    variable pfd
    pfd_wire m1 0.16 $x [expr {$pfd(p_bottom) + $w - 0.15}] $x $T(vdd_y)
}

# Metal1 from an NMOS or PMOS contact into the middle lane
proc vultar::pfd_rise {x y} {
    variable pfd
    pfd_wire m1 0.16 $x [expr {$pfd(n_top) - 0.1}] $x $y
}

proc vultar::pfd_fall {x y} {
    variable pfd
    pfd_wire m1 0.16 $x $y $x [expr {$pfd(p_bottom) + 0.1}]
}

# Columns of one side. A gate next to a wire that crosses the middle lane
# keeps room for its pad, and one with a via beside it room for the landing.
proc vultar::pfd_columns {} {
    set p0  0.51
    set g1  [expr {$p0 + 0.395}]
    set n1  [expr {$g1 + 0.395}]
    set g2  [expr {$n1 + 0.415}]
    set n2  [expr {$g2 + 0.415}]
    set g3  [expr {$n2 + 0.255}]
    set n3  [expr {$g3 + 0.395}]
    set g4  [expr {$n3 + 0.395}]
    set p4  [expr {$g4 + 0.255}]
    set a0  [expr {$p4 + 0.51}]
    set ga  [expr {$a0 + 0.255}]
    set a1  [expr {$ga + 0.255}]
    set e0  [expr {$a1 + 0.51}]
    set e05 [expr {$e0 + 0.255}]
    set e1  [expr {$e05 + 0.255}]
    set e15 [expr {$e1 + 0.415}]
    set e2  [expr {$e15 + 0.415}]
    set e25 [expr {$e2 + 0.29}]
    set e3  [expr {$e25 + 0.255}]
    set d0  [expr {$e3 + 0.51}]
    set d05 [expr {$d0 + 0.255}]
    set d1  [expr {$d05 + 0.395}]
    set d15 [expr {$d1 + 0.415}]
    set f0  [expr {$d15 + 0.415}]
    set f05 [expr {$f0 + 0.255}]
    set f1  [expr {$f05 + 0.255}]
    set f15 [expr {$f1 + 0.255}]
    set f2  [expr {$f15 + 0.255}]
    set f25 [expr {$f2 + 0.255}]
    set f3  [expr {$f25 + 0.255}]

    set columns [dict create]
    foreach name {p0 g1 n1 g2 n2 g3 n3 g4 p4 a0 ga a1 e0 e05 e1 e15 e2 e25 e3 d0 d05 d1 d15 f0 f05 f1 f15 f2 f25 f3} {
        dict set columns $name [set $name]
    }
    return $columns
}

# Inverter between two contact columns: the source at x_supply reaches both
# rails, and the drain at x_out is strapped from the NMOS to the PMOS
proc vultar::pfd_inverter {x_out x_gate x_supply length nwidth pwidth} {
    variable pfd
    set x_low [expr {min($x_out, $x_supply) - 0.15}]
    set x_high [expr {max($x_out, $x_supply) + 0.15}]
    pfd_diff p $x_low $x_high $pwidth
    pfd_diff n $x_low $x_high $nwidth
    pfd_gate $x_gate $length $nwidth $pwidth
    foreach x [list $x_out $x_supply] {
        pfd_contact p $x $pwidth
        pfd_contact n $x $nwidth
    }
    pfd_vss $x_supply
    pfd_vdd $x_supply $pwidth
    pfd_wire m1 0.16 $x_out [expr {$pfd(n_top) - 0.1}] $x_out [expr {$pfd(p_bottom) + 0.1}]
}

# ONE SIDE: clock inverter, master latch, slave latch, output driver

# Device widths and the two wire heights between the rows, as
# {n_narrow n_wide p_narrow p_wide y_low y_high}
proc vultar::pfd_widths {} {
    variable pfd
    return [list $pfd(n_narrow) $pfd(n_wide) $pfd(p_narrow) $pfd(p_wide) $pfd(y_low) $pfd(y_high)]
}

# Draws the side in the lower row (flip 0) or mirrored in the upper row
# (flip 1); x_reset is where the reset line meets the spine.
proc vultar::pfd_side {flip x_reset} {
    variable pfd
    variable pfd_flip
    variable rule
    variable T
    set pfd_flip $flip
    set l 0.13
    lassign [pfd_widths] nn nw pn pw lo hi

    set columns [pfd_columns]
    dict with columns {}

    # MASTER LATCH: M = NOR(RST, MB) and MB = NOR(M, CKB)
    # The PMOS diffusion reaches the edge band, and its first gate sits
    # further in (pSD.b, as in binv).
    pfd_diff p $T(edge_diff) [expr {$p4 + 0.15}] $pw
    pfd_diff n [expr {$p0 - 0.15}] [expr {$p4 + 0.15}] $nn
    foreach x [list $g1 $g2 $g3 $g4] {
        pfd_gate $x $l $nn $pw
    }
    pfd_contact p $p0 $pw
    pfd_contact p $n2 $pw high
    pfd_contact p $p4 $pw
    foreach x [list $p0 $n1 $n2 $n3 $p4] {
        pfd_contact n $x $nn
    }
    foreach x [list $p0 $n2 $p4] {
        pfd_vss $x
    }
    pfd_vdd $n2 $pw

    # MB over the row to its gate, and down to its NMOS
    pfd_wire m1 0.16 $g1 $pfd(y_track) $p4 $pfd(y_track)
    pfd_wire m1 0.16 $g1 $hi $g1 $pfd(y_track)
    pfd_pcont $g1 $hi
    pfd_fall $p4 $hi
    pfd_wire m1 0.16 $n3 $hi $p4 $hi
    pfd_rise $n3 $hi

    # M to its gate and up to Metal2
    pfd_fall $p0 $lo
    pfd_wire m1 0.16 $p0 $lo $n1 $lo
    pfd_rise $n1 $hi
    pfd_wire m1 0.16 $n1 $hi $g3 $hi
    pfd_pcont $g3 $hi
    pfd_wire m1 0.16 $g3 $hi $g3 $pfd(y_pvia)
    pfd_via $g3 $pfd(y_pvia)

    # RST from Metal2 over the NMOS gate
    pfd_pcont $g2 $lo
    pfd_wire m1 0.16 $g2 $pfd(y_nvia) $g2 $lo
    pfd_via $g2 $pfd(y_nvia)

    # CKB gate
    pfd_pcont $g4 $lo

    # CLOCK INVERTER
    pfd_inverter $a0 $ga $a1 $l $nn $pn
    pfd_wire m1 0.16 $g4 $lo $a0 $lo

    # Clock input: a poly bar joins the inverter and the slave gate. The pin
    # is a pad filling the space between the a0 and e0 columns and the a1
    # contacts, so that a Via1 lands inside it on every track phase; a bar
    # one wire wide there had no access point on most rows.
    set pad_left [expr {$a0 + 0.08 + $rule(metal1_space)}]
    set pad_right [expr {$e0 - 0.08 - $rule(metal1_space)}]
    set pad_low [expr {$pfd(n_top) - $rule(diff_cont) + $rule(metal_end) + $rule(metal1_space)}]
    set pad_high [expr {$pfd(p_bottom) + $rule(diff_cont) - $rule(metal_end) - $rule(metal1_space)}]
    # The contact's poly reaches back to the inverter gate, to leave no notch.
    set x_ref [expr {($pad_left + $pad_right) / 2.0}]
    pfd_rect poly [expr {$ga - $l / 2.0}] [expr {$hi - 0.075}] [expr {$e05 + $l / 2.0}] [expr {$hi + 0.075}]
    pfd_rect poly [expr {$ga - $l / 2.0}] [expr {$hi - 0.15}] $x_ref [expr {$hi + 0.15}]
    pfd_pcont $x_ref $hi
    set in_pin [list $pad_left $pad_low $pad_right $pad_high]
    pfd_rect m1 {*}$in_pin

    # SLAVE GATE: SB = !(S | REF & M)
    pfd_diff p [expr {$e0 - 0.15}] [expr {$e3 + 0.15}] $pw
    pfd_diff n [expr {$e0 - 0.15}] [expr {$e2 + 0.15}] $nw
    pfd_diff n [expr {$e2 + 0.15}] [expr {$e3 + 0.15}] $nn
    pfd_gate $e05 $l $nw $pw
    pfd_gate $e15 $l $nw $pw
    pfd_gate $e25 $l $nn $pw
    pfd_contact p $e0 $pw
    pfd_contact p $e1 $pw low
    pfd_contact p $e2 $pw
    pfd_contact p $e3 $pw
    pfd_contact n $e0 $nw
    pfd_contact n $e2 $nw
    pfd_contact n $e3 $nn
    pfd_vss $e2
    pfd_vdd $e3 $pw

    # S2 joins its two PMOS contacts over the row
    pfd_wire m1 0.16 $e0 $pfd(y_track) $e2 $pfd(y_track)

    # SB along the lower wire, and up to Metal2 from its last NMOS contact
    pfd_rise $e0 $lo
    pfd_fall $e1 $lo
    pfd_wire m1 0.16 $e0 $lo $d05 $lo
    pfd_rise $e3 $lo
    pfd_via $e3 $pfd(y_nvia)

    # M gate from Metal2, S gate from the slave NOR
    pfd_pcont $e15 $hi
    pfd_wire m1 0.16 $e15 $hi $e15 $pfd(y_pvia)
    pfd_via $e15 $pfd(y_pvia)
    pfd_pcont $e25 $hi

    # SLAVE NOR: S = NOR(RST, SB), sharing its VDD and VSS with the driver
    # The NMOS diffusion widens for the driver past the shared contact.
    pfd_diff p [expr {$d0 - 0.15}] [expr {$f3 + 0.15}] $pw
    pfd_diff n [expr {$d0 - 0.15}] [expr {$f0 - 0.15}] $nn
    pfd_diff n [expr {$f0 - 0.15}] [expr {$f3 + 0.15}] $nw
    pfd_gate $d05 $l $nn $pw
    pfd_gate $d15 $l $nn $pw
    pfd_contact p $d0 $pw
    pfd_contact n $d0 $nn
    pfd_contact n $d1 $nn
    pfd_vss $d0

    pfd_pcont $d05 $lo
    pfd_fall $d0 $hi
    pfd_rise $d1 $hi
    pfd_wire m1 0.16 $e25 $hi $d1 $hi

    pfd_pcont $d15 $lo
    pfd_wire m1 0.16 $d15 $pfd(y_nvia) $d15 $lo
    pfd_via $d15 $pfd(y_nvia)

    # OUTPUT DRIVER, three fingers on one poly bar as high as the pad
    foreach x [list $f05 $f15 $f25] {
        pfd_gate $x $l $nw $pw
    }
    foreach x [list $f0 $f1 $f3] {
        pfd_contact p $x $pw
    }
    pfd_contact p $f2 $pw high
    foreach x [list $f0 $f1 $f2 $f3] {
        pfd_contact n $x $nw
    }
    pfd_vss $f0
    pfd_vss $f2
    pfd_vdd $f0 $pw
    pfd_vdd $f2 $pw

    pfd_rect poly [expr {$f05 - $l / 2.0}] [expr {$hi - 0.15}] [expr {$f25 + $l / 2.0}] [expr {$hi + 0.15}]
    pfd_pcont $f2 $hi
    pfd_wire m1 0.16 $f2 $hi $f2 $pfd(y_pvia)
    pfd_via $f2 $pfd(y_pvia)

    foreach x [list $f1 $f3] {
        pfd_wire m1 0.16 $x [expr {$pfd(n_top) - 0.1}] $x [expr {$pfd(p_bottom) + 0.1}]
    }
    pfd_wire m1 0.16 $f1 $lo $f3 $lo

    # METAL2: M to the slave gate, SB to the driver, RST from the spine
    set y2 $pfd(y_m2)
    pfd_wire m2 0.20 $g3 $pfd(y_pvia) $g3 $y2
    pfd_wire m2 0.20 $g3 $y2 $e15 $y2
    pfd_wire m2 0.20 $e15 $pfd(y_pvia) $e15 $y2
    pfd_wire m2 0.20 $e3 $pfd(y_nvia) $e3 $y2
    pfd_wire m2 0.20 $e3 $y2 $f2 $y2
    pfd_wire m2 0.20 $f2 $pfd(y_pvia) $f2 $y2
    pfd_wire m2 0.20 $g2 $pfd(y_reset) $x_reset $pfd(y_reset)
    pfd_wire m2 0.20 $g2 $pfd(y_reset) $g2 $pfd(y_nvia)
    pfd_wire m2 0.20 $d15 $pfd(y_reset) $d15 $pfd(y_nvia)

    set out_pin [list [expr {$f1 - 0.08}] [expr {$lo - 0.08}] [expr {$f3 + 0.50}] [expr {$lo + 0.08}]]
    set pfd_flip 0
    return [dict create f3 $f3 in_pin $in_pin out_pin $out_pin]
}

# RESET CHAIN: NAND2 of UP and DN, then three inverters, in the lower row

proc vultar::pfd_reset {x_start} {
    variable pfd
    variable pfd_flip
    variable T
    set pfd_flip 0
    set l 0.13
    set long 0.30
    lassign [pfd_widths] nn nw pn pw lo hi

    set r0  $x_start
    set r05 [expr {$r0 + 0.415}]
    set r1  [expr {$r05 + 0.255}]
    set r15 [expr {$r1 + 0.255}]
    set r2  [expr {$r15 + 0.395}]
    set s0  [expr {$r2 + 0.51}]
    set s05 [expr {$s0 + 0.34}]
    set s1  [expr {$s05 + 0.39}]
    set t0  [expr {$s1 + 0.51}]
    set t05 [expr {$t0 + 0.34}]
    set t1  [expr {$t05 + 0.39}]
    set u0  [expr {$t1 + 0.51}]
    set u05 [expr {$u0 + 0.255}]
    set u1  [expr {$u05 + 0.395}]

    # NAND2: both PMOS drains are RB0, joined over the row
    pfd_diff p [expr {$r0 - 0.15}] [expr {$r2 + 0.15}] $pw
    pfd_diff n [expr {$r0 - 0.15}] [expr {$r2 + 0.15}] $nn
    pfd_gate $r05 $l $nn $pw
    pfd_gate $r15 $l $nn $pw
    pfd_contact p $r0 $pw
    pfd_contact p $r1 $pw high
    pfd_contact p $r2 $pw
    pfd_contact n $r0 $nn
    pfd_contact n $r2 $nn
    pfd_vss $r0
    pfd_vdd $r1 $pw
    pfd_wire m1 0.16 $r0 $pfd(y_track) $r2 $pfd(y_track)
    pfd_wire m1 0.16 $r2 [expr {$pfd(n_top) - 0.1}] $r2 [expr {$pfd(p_bottom) + 0.1}]

    # DN from the upper row on Metal2, UP along the lower wire
    pfd_pcont $r05 $hi
    pfd_wire m1 0.16 $r05 $hi $r05 $pfd(y_pvia)
    pfd_via $r05 $pfd(y_pvia)
    pfd_pcont $r15 $lo

    # Inverters RB0 to R1 to RB2 to RST
    foreach {x0 xg x1 length nwidth pwidth} [list \
            $s0 $s05 $s1 $long $nn $pn \
            $t0 $t05 $t1 $long $nn $pn \
            $u0 $u05 $u1 $l $nw $pw] {
        pfd_inverter $x1 $xg $x0 $length $nwidth $pwidth
        pfd_pcont $xg $lo
    }
    pfd_wire m1 0.16 $r2 $lo $s05 $lo
    pfd_wire m1 0.16 $s1 $lo $t05 $lo
    pfd_wire m1 0.16 $t1 $lo $u05 $lo

    # RST spine on Metal2 to both reset lines
    pfd_via $u1 $pfd(y_track)
    pfd_wire m2 0.20 $u1 $pfd(y_reset) $u1 [expr {$T(height) - $pfd(y_reset)}]

    return [dict create r05 $r05 r15 $r15 u1 $u1 right [expr {$u1 + 0.15}]]
}

# DECAP IN THE UPPER RIGHT
# NMOS fingers with their gates on VDD and PMOS fingers with their gates on
# VSS, the PMOS strip half a pitch right of the NMOS strip. Each gate's poly
# contact sits in the lane between the rows over a contact column of the
# other strip, which carries the rail that the gate needs. x0 is the first
# NMOS contact and x_via the DN via in the same lane. The gate length fills
# the row up to the last PMOS gate's pSD clearance from the right edge,
# which is psd_clear plus the 0.12 um more pSD that Magic grows round a gate
# than round diffusion; psd_gate alone left a pSD notch against
# sg13g2_slgcp_1.

proc vultar::pfd_decap {x0 x_via width} {
    variable T
    variable pfd
    variable pfd_flip
    variable rule
    variable mos_rule
    variable psd_clear
    variable psd_stretch
    set pfd_flip 1
    set fingers 2
    set nw $pfd(n_wide)
    set pw $pfd(p_wide)
    set gap [expr {$rule(cont) + 2 * $rule(cont_gate)}]
    set clear [expr {$psd_clear + 0.12}]
    set length [expr {floor(($width - $clear - $x0 - $fingers * $gap) / ($fingers + 0.5) / 0.01 + 1e-6) * 0.01}]
    set pitch [expr {$length + $gap}]
    if {$x0 + $pitch / 2.0 - 0.13 < $x_via + 0.15 + $rule(metal1_space) - 1e-9} {
        error "vultar::pfd_decap: a gate length of [format %.2f $length] um brings the first gate contact too near the DN via"
    }

    # Contact columns: NMOS to VSS, PMOS to VDD
    set n_right [expr {$x0 + $fingers * $pitch + $rule(cont) / 2.0 + $rule(diff_cont)}]
    set p_left [expr {$x0 + $pitch / 2.0 - $rule(cont) / 2.0 - $rule(diff_cont)}]
    set p_right [expr {$n_right + $pitch / 2.0}]
    if {$width - $p_right < $psd_stretch - 1e-9} {
        set p_right [expr {$width - $T(edge_diff)}]
    }
    pfd_diff n [expr {$x0 - $rule(cont) / 2.0 - $rule(diff_cont)}] $n_right $nw
    pfd_diff p $p_left $p_right $pw
    for {set k 0} {$k <= $fingers} {incr k} {
        set xn [expr {$x0 + $k * $pitch}]
        set xp [expr {$xn + $pitch / 2.0}]
        pfd_contact n $xn $nw
        pfd_vss $xn
        pfd_contact p $xp $pw
        pfd_vdd $xp $pw
    }

    # Gates, each with its contact pad one poly space from the other strip's gates
    set y_ntab [expr {$pfd(p_bottom) - $rule(poly_end) - $mos_rule(poly_space) - 0.15}]
    set y_ptab [expr {$pfd(n_top) + $rule(poly_end) + $mos_rule(poly_space) + 0.15}]
    set half [expr {$length / 2.0}]
    for {set k 0} {$k < $fingers} {incr k} {
        set xg [expr {$x0 + ($k + 0.5) * $pitch}]
        pfd_rect poly [expr {$xg - $half}] [expr {$pfd(n_top) - $nw - $rule(poly_end)}] \
            [expr {$xg + $half}] [expr {$pfd(n_top) + $rule(poly_end)}]
        pfd_pcont $xg $y_ntab
        pfd_fall $xg $y_ntab
    }
    for {set k 1} {$k <= $fingers} {incr k} {
        set xg [expr {$x0 + $k * $pitch}]
        pfd_rect poly [expr {$xg - $half}] [expr {$pfd(p_bottom) - $rule(poly_end)}] \
            [expr {$xg + $half}] [expr {$pfd(p_bottom) + $pw + $rule(poly_end)}]
        pfd_pcont $xg $y_ptab
        pfd_rise $xg $y_ptab
    }
    set pfd_flip 0
}

# CELL

proc vultar::pfd {cell} {
    variable T
    variable pfd
    variable pfd_flip

    load $cell -silent
    select top cell
    erase

    # The reset chain starts one diffusion space after the driver, and its
    # spine sets the far end of both reset lines.
    set x_reset [expr {[dict get [pfd_columns] f3] + 0.51}]
    set reset [pfd_reset $x_reset]
    set u1 [dict get $reset u1]
    set lower [pfd_side 0 $u1]
    set upper [pfd_side 1 $u1]
    set f3 [dict get $lower f3]

    # UP runs on to the NAND2; DN comes down to it on Metal2
    set lo $pfd(y_low)
    set pfd_flip 0
    pfd_wire m1 0.16 $f3 $lo [dict get $reset r15] $lo
    set pfd_flip 1
    set r05 [dict get $reset r05]
    pfd_wire m1 0.16 $f3 $lo $r05 $lo
    pfd_via $r05 $lo
    set pfd_flip 0
    pfd_wire m2 0.20 $r05 $pfd(y_pvia) $r05 [expr {$T(height) - $lo}]

    # Width, with the last PMOS stretched to the edge band if it ends near it
    set right [dict get $reset right]
    set sites [expr {int(ceil(($right + 0.30) / $T(site_width) - 1e-6))}]
    set width [expr {$sites * $T(site_width)}]
    if {$width - $right < 0.56} {
        pfd_diff p $right [expr {$width - $T(edge_diff)}] $pfd(p_wide)
    }

    pfd_decap $x_reset $r05 $width

    # RAILS, WELLS, TAPS
    rails $width
    nwell [expr {-$T(nwell_overhang)}] [expr {$width + $T(nwell_overhang)}]
    tap p $T(vss_low_y) 0 $width
    tap p $T(vss_high_y) 0 $width
    tap n $T(vdd_y) 0 $width

    frame $width
    return [dict create width $width sites $sites \
        ref [dict get $lower in_pin] fb [pfd_mirror [dict get $upper in_pin]] \
        up [dict get $lower out_pin] dn [pfd_mirror [dict get $upper out_pin]]]
}
