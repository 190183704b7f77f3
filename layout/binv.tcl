# Full-swing BiCMOS inverter: npn13G2 pull-up Q1 and pull-down Q2 between
# two MOS regions at the cell edges.

source [file join [file dirname [info script]] vultar.tcl]

namespace eval vultar {
    variable binv_defaults {
        nx_up      1
        nx_down    1
        length     0.13
        w_mp1      1.12
        w_mn1      0.47
        w_upper_p  1.12
        w_upper_n  0.74
        w_stack    1.12
        w_mn2      0.74
        w_mpf      0.44
        w_mnf      0.50
        l_decap    0.50
        sites      0
    }
}

# PARAMETER CHECKS

proc vultar::binv_check {params} {
    variable rule
    foreach key [dict keys $params] {
        if {![dict exists $vultar::binv_defaults $key]} {
            error "vultar::binv: unknown parameter $key"
        }
    }
    foreach key {nx_up nx_down} {
        set nx [dict get $params $key]
        if {![string is integer -strict $nx] || $nx < 1 || $nx > 2} {
            error "vultar::binv: $key = $nx is outside 1..2"
        }
    }
    set sites [dict get $params sites]
    if {![string is integer -strict $sites] || $sites < 0} {
        error "vultar::binv: sites = $sites must be a whole number (0 sizes the cell to fit)"
    }
    foreach key {length w_mp1 w_mn1 w_upper_p w_upper_n w_stack w_mn2 w_mpf w_mnf l_decap} {
        set value [dict get $params $key]
        if {![string is double -strict $value]} {
            error "vultar::binv: $key = $value is not a number"
        }
        if {![on_grid $value]} {
            error "vultar::binv: $key = $value um is off the 0.005 um grid"
        }
    }
    foreach key {w_mp1 w_mn1 w_upper_p w_upper_n w_stack w_mn2 w_mpf w_mnf} {
        if {[dict get $params $key] < $rule(min_width) - 1e-9} {
            error "vultar::binv: $key = [dict get $params $key] um is under the kit's minimum width of $rule(min_width) um"
        }
    }
    foreach key {length l_decap} {
        if {[dict get $params $key] < 0.13 - 1e-9} {
            error "vultar::binv: $key = [dict get $params $key] um is under the kit's minimum length of 0.13 um"
        }
    }
}

# Largest width that each MOS row holds, from the row limits below
proc vultar::binv_limit {key limit params} {
    set value [dict get $params $key]
    if {$value > $limit + 1e-9} {
        error "vultar::binv: $key = $value um does not fit its row (at most [format %.3f $limit] um)"
    }
}

# GENERATOR

proc vultar::binv {cell args} {
    variable T
    variable rule
    variable binv_defaults

    set params [dict merge $binv_defaults $args]
    binv_check $params
    dict with params {}
    set l $length

    # ROW HEIGHTS
    set nlow_top       1.33
    set nlow_left_min  0.86
    set nlow_right_min 0.59
    set plow_bottom    2.06
    set plow_top_max   3.18
    set pup_bottom     4.38
    set pup_top_max    5.50
    set nup_bottom     6.23
    set nup_top_max    6.97

    binv_limit w_mn1 [expr {$nlow_top - $nlow_left_min}] $params
    binv_limit w_mn2 [expr {$nlow_top - $nlow_right_min}] $params
    binv_limit w_mp1 [expr {$plow_top_max - $plow_bottom}] $params
    binv_limit w_stack [expr {$plow_top_max - $plow_bottom}] $params
    binv_limit w_upper_p [expr {$pup_top_max - $pup_bottom}] $params
    binv_limit w_upper_n [expr {$nup_top_max - $nup_bottom}] $params
    binv_limit w_mnf [expr {$nup_top_max - $nup_bottom}] $params

    # Wires over the devices: Y1 clears the collector strips, AN clears the
    # upper contacts, Y2 sits in the upper NMOS contacts.
    # The collector bar of an Nx = 2 device is 0.44 um high, so the Y1 wire
    # keeps the wide-metal space from it (M1.e).
    set top_up   [expr {$nx_up == 2 ? 5.015 : 4.805}]
    set top_down [expr {$nx_down == 2 ? 5.015 : 4.805}]
    set clear_up [expr {$top_up + ($nx_up == 2 ? $rule(metal1_wide_space) : $rule(metal1_space))}]
    set clear_down [expr {$top_down + ($nx_down == 2 ? $rule(metal1_wide_space) : $rule(metal1_space))}]
    set y_low  0.56
    set y_base 2.415
    set y_one  [expr {max($clear_up, $clear_down) + 0.12}]
    set y_an   [expr {max($y_one + 0.42, $pup_bottom + $w_upper_p - 0.02 + $rule(metal1_space) + 0.13)}]
    set y_two  6.45
    set w_wire 0.24
    binv_limit w_mpf [expr {$y_one - 0.12 - $rule(metal1_space) + 0.02 - $pup_bottom}] $params

    load $cell -silent
    select top cell
    erase

    # LEFT MOS REGION
    # The upper PMOS diffusion reaches 0.15 um from the edge, so that its pSD
    # meets the pSD of any neighbour, but its first gate sits further in,
    # because the pSD that Magic grows round a gate must keep 0.31 um from
    # the kit's pSD band at the cell edge (pSD.b).
    set x_upper $T(edge_strip)
    rect pdiff $T(edge_diff) $pup_bottom $x_upper [expr {$pup_bottom + $w_upper_p}]
    set left [strip p $x_upper $pup_bottom [expr {$pup_bottom + $w_upper_p}] \
        [list {c AN} [list g alpha $l] {c VDD} [list g beta $l] {c Y}]]
    strip n $x_upper $nup_bottom [expr {$nup_bottom + $w_upper_n}] \
        [list {c AN} [list g alpha $l] {c VSS} [list g beta $l] {c Y}]
    set x_an    [dict get $left AN]
    set x_alpha [dict get $left alpha]
    set x_mid   [dict get $left VDD]
    set x_beta  [dict get $left beta]
    set x_y     [dict get $left Y]
    set x_lower [expr {$x_beta - $l / 2.0 - $rule(cont_gate) - $rule(cont) - $rule(diff_cont)}]
    strip p $x_lower $plow_bottom [expr {$plow_bottom + $w_mp1}] \
        [list {c VDD} [list g beta $l] {c B1}]
    strip n $x_lower [expr {$nlow_top - $w_mn1}] $nlow_top \
        [list {c Y} [list g beta $l] {c B1}]
    set left_edge [dict get $left right]

    # The beta gate runs under the middle rail from the lower NMOS to the
    # upper NMOS. Alpha joins it by a bar between the upper rows.
    set poly_low [expr {$nlow_top - $w_mn1 - $rule(poly_end)}]
    set poly_high [expr {$nup_bottom + $w_upper_n + $rule(poly_end)}]
    poly_column $x_beta $l $poly_low $poly_high
    poly_column $x_alpha $l [expr {$pup_bottom - $rule(poly_end)}] $poly_high
    rect poly $x_alpha [expr {$y_an - 0.08}] $x_beta [expr {$y_an + 0.08}]

    # Input A between the lower rows
    set y_a 1.695
    pcont $x_mid $y_a
    rect poly $x_mid [expr {$y_a - 0.15}] $x_beta [expr {$y_a + 0.15}]
    set a_pin [list 0.20 [expr {$y_a - 0.12}] [expr {$x_mid + 0.13}] [expr {$y_a + 0.12}]]
    rect m1 {*}$a_pin

    # Left region supplies and straps
    set vdd_low [expr {$T(vdd_y) - $T(rail_width) / 2.0}]
    wire m1 0.16 $x_mid [expr {$pup_bottom + 0.1}] $x_mid $T(vdd_y)
    wire m1 0.16 $x_mid [expr {$nup_bottom + 0.1}] $x_mid $T(vss_high_y)
    wire m1 0.16 $x_mid [expr {$plow_bottom + 0.1}] $x_mid $T(vdd_y)
    wire m1 0.16 $x_an [expr {$pup_bottom + 0.1}] $x_an [expr {$nup_bottom + 0.1}]
    wire m1 0.16 $x_y [expr {$nlow_top - 0.1}] $x_y [expr {$plow_bottom + 0.1}]
    wire m1 0.16 $x_mid $y_low $x_mid [expr {$nlow_top - 0.1}]

    # NPN13G2 COLUMN
    set nwell_left [expr {$left_edge + 0.31}]
    set q1 [snap [expr {$nwell_left + $T(npn_clearance) + $T(npn_psd_half_x)}]]
    set q1_span [expr {($nx_up - 1) * $T(npn_nx_step)}]
    set q2 [expr {$q1 + $q1_span + $T(npn_pitch_x)}]
    set q2_span [expr {($nx_down - 1) * $T(npn_nx_step)}]
    set ring_right [expr {$q2 + $q2_span + $T(npn_psd_half_x)}]
    set npn_y $T(npn_origin_y)
    set plate_low [expr {$npn_y - 0.785}]
    set plate_high [expr {$npn_y + $T(plate_top)}]

    # RIGHT MOS REGION
    set nwell_right [expr {$ring_right + $T(npn_clearance)}]
    set x_right [expr {$nwell_right + 0.31}]
    set stack [strip p $x_right $plow_bottom [expr {$plow_bottom + $w_stack}] \
        [list {c B2} [list g an $l] {s 0.37} [list g yn $l] {c VDD} [list g decap $l_decap] {c VDD2}]]
    strip n $x_right [expr {$nlow_top - $w_mn2}] $nlow_top \
        [list {c B2} [list g an $l] {c VSS}]
    set x_b2    [dict get $stack B2]
    set x1      [dict get $stack an]
    set x2      [dict get $stack yn]
    set x_decap [dict get $stack decap]
    set x_vdd   [dict get $stack VDD]
    set x_vdd2  [dict get $stack VDD2]
    set x_vss   [expr {$x1 + $l / 2.0 + $rule(cont_gate) + $rule(cont) / 2.0}]

    set x_f0 [expr {$x2 + 0.25}]
    set feedback [strip p $x_f0 $pup_bottom [expr {$pup_bottom + $w_mpf}] \
        [list {c YN} [list g f $l] {c VDD}]]
    strip n $x_f0 $nup_bottom [expr {$nup_bottom + $w_mnf}] \
        [list {c YN} [list g f $l] {c VSS}]
    set x_yn [dict get $feedback YN]
    set x4   [dict get $feedback f]
    set x_fs [dict get $feedback VDD]

    set right_edge [expr {max([dict get $stack right], [dict get $feedback right])}]
    set needed [expr {int(ceil(($right_edge + 0.30) / $T(site_width) - 1e-6))}]
    if {$sites == 0} {
        set sites $needed
    } elseif {$sites < $needed} {
        error "vultar::binv: the devices need $needed sites, more than the $sites given"
    }
    set width [expr {$sites * $T(site_width)}]

    # The kit's cells carry a pSD band 0.07 um past their edges. A PMOS strip
    # near the edge is stretched so that its pSD meets that band.
    set stack_right [dict get $stack right]
    if {$width - $stack_right < 0.56} {
        rect pdiff $stack_right $plow_bottom [expr {$width - $T(edge_diff)}] [expr {$plow_bottom + $w_stack}]
    }
    set feedback_right [dict get $feedback right]
    if {$width - $feedback_right < 0.56} {
        rect pdiff $feedback_right $pup_bottom [expr {$width - $T(edge_diff)}] [expr {$pup_bottom + $w_mpf}]
    }

    # Gates of the right region: AN and YN run under the middle rail to
    # their contacts in the upper half, the decap gate goes to VSS.
    poly_column $x1 $l [expr {$nlow_top - $w_mn2 - $rule(poly_end)}] [expr {$y_an + 0.15}]
    poly_column $x2 $l [expr {$plow_bottom - $rule(poly_end)}] [expr {$y_two + 0.15}]
    pcont $x1 $y_an
    set y_yn_low [expr {$pup_bottom + 0.15}]
    pcont $x2 $y_yn_low
    pcont $x2 $y_two
    set y_f [expr {$nup_bottom + $w_mnf + $rule(poly_end)}]
    poly_column $x4 $l [expr {$pup_bottom - $rule(poly_end)}] $y_f
    pcont $x4 $y_one
    set y_decap 1.70
    pcont $x_decap $y_decap
    poly_column $x_decap $l_decap [expr {$y_decap - 0.15}] $plow_bottom

    # Right region straps
    wire m1 0.16 $x_b2 [expr {$nlow_top - 0.1}] $x_b2 [expr {$plow_bottom + 0.1}]
    wire m1 0.16 $x_vss [expr {$nlow_top - 0.1}] $x_vss $T(vss_low_y)
    wire m1 0.16 $x_vdd [expr {$plow_bottom + 0.1}] $x_vdd $T(vdd_y)
    wire m1 0.16 $x_vdd2 [expr {$plow_bottom + 0.1}] $x_vdd2 $T(vdd_y)
    wire m1 0.16 $x_decap $y_decap $x_decap $T(vss_low_y)
    wire m1 0.16 $x_fs [expr {$pup_bottom + 0.1}] $x_fs $T(vdd_y)
    wire m1 0.16 $x_fs [expr {$nup_bottom + 0.1}] $x_fs $T(vss_high_y)
    wire m1 0.24 $x2 $y_yn_low $x_yn $y_yn_low
    wire m1 0.24 $x2 $y_two $x_yn $y_two

    # RAILS, WELLS, TAPS
    rails $width
    nwell [expr {-$T(nwell_overhang)}] $nwell_left
    nwell [expr {$nwell_right}] [expr {$width + $T(nwell_overhang)}]
    tap n $T(vdd_y) 0 [expr {$x_beta - $l / 2.0 - $rule(poly_diff)}]
    tap n $T(vdd_y) [expr {$x2 + $l / 2.0 + $rule(poly_diff)}] $width
    tap p $T(vss_low_y) 0 $width
    tap p $T(vss_high_y) 0 $width

    # The ring's pSD starts 0.225 um inside the cell, 0.045 um from the pSD
    # of a plain tap strip. The strip is widened under the rings until its
    # pSD overlaps theirs, and its Activ stays clear of the ring's Activ,
    # which would otherwise need 0.2 um of pSD around all of it (npnG2.c).
    set ring_x1 [expr {$q1 - $T(npn_psd_half_x) - 0.03}]
    set ring_x2 [expr {$ring_right + 0.03}]
    rect psd $ring_x1 [expr {-$T(ptap_half)}] $ring_x2 $T(tap_ring_reach)
    rect psd $ring_x1 [expr {$T(height) - $T(tap_ring_reach)}] $ring_x2 [expr {$T(height) + $T(ptap_half)}]

    # NPN13G2 DEVICES
    npn [list $nx_up $nx_down] $q1 $npn_y
    rail_gap $nx_up $q1
    rail_gap $nx_down $q2

    # Q1 collector to the rail on both sides of its emitters
    set up_right [expr {$q1 + $q1_span}]
    rect m1 [expr {$q1 - $T(plate_half)}] $T(vdd_y) [expr {$q1 - $T(gap_half)}] 4.60
    rect m1 [expr {$up_right + $T(gap_half)}] $T(vdd_y) [expr {$up_right + $T(plate_half)}] 4.60

    # Q1 emitter: plate extended to a Metal2 column that reaches the Y wires
    set x_column [expr {$up_right + $T(plate_half) + 0.45}]
    rect m2 [expr {$up_right + $T(plate_half) - 0.05}] $plate_low [expr {$x_column + 0.20}] $plate_high
    rect m2 [expr {$x_column - 0.20}] [expr {$y_low - 0.15}] [expr {$x_column + 0.20}] [expr {$y_two + 0.15}]
    via1 $x_column $y_low
    via1 $x_column $y_one
    via1 $x_column $y_two

    # Q2 emitter to the lower VSS rail on Metal2. The via keeps half the
    # Via1 space from the cell edge, because a mirrored cell below puts its
    # own via there (V1.b, and M2.b for the landing).
    set down_right [expr {$q2 + $q2_span}]
    set x_emitter [expr {$q2 + $q2_span / 2.0}]
    set y_via [expr {$T(edge_via1) + 0.10}]
    rect m2 [expr {$x_emitter - 0.30}] [expr {max($T(edge_metal2), $y_via - 0.10)}] [expr {$x_emitter + 0.30}] [expr {$plate_low + 0.05}]
    via1 $x_emitter $y_via

    # Q2 collector up to the Y1 wire
    rect m1 [expr {$q2 - 0.15}] [expr {$top_down - 0.1}] [expr {$q2 + 0.15}] $y_one

    # VDD bridge over the Q2 emitters on Metal2
    set bridge_x1 [expr {$q2 - $T(plate_half) - $T(bridge_space) - $T(bridge_leg)}]
    set bridge_x2 [expr {$down_right + $T(plate_half) + $T(bridge_space) + $T(bridge_leg)}]
    set bridge_top [expr {$T(bridge_low) + $T(bridge_height)}]
    rect m2 $bridge_x1 $T(bridge_low) $bridge_x2 $bridge_top
    rect m2 $bridge_x1 $vdd_low [expr {$bridge_x1 + $T(bridge_leg)}] $bridge_top
    rect m2 [expr {$bridge_x2 - $T(bridge_leg)}] $vdd_low $bridge_x2 $bridge_top
    via1 [expr {$bridge_x1 + $T(bridge_leg) / 2.0}] $T(vdd_y)
    via1 [expr {$bridge_x2 - $T(bridge_leg) / 2.0}] $T(vdd_y)

    # SIGNAL WIRES
    wire m1 $w_wire $x_mid $y_low $x_column $y_low
    wire m1 $w_wire $x_y $y_base [expr {$q1 - 0.975}] $y_base
    wire m1 $w_wire [expr {$down_right + 0.975}] $y_base $x_b2 $y_base
    wire m1 $w_wire $x_y $y_one $x4 $y_one
    wire m1 $w_wire $x_an $y_an $x1 $y_an
    wire m1 $w_wire $x_y $y_two $x_column $y_two

    # FRAME AND PINS
    frame $width
    set half [expr {$T(rail_width) / 2.0}]
    pin A {*}$a_pin 1 input signal
    pin Y [expr {$x_y - 0.12}] [expr {$y_one - 0.12}] [expr {$x_y + 0.60}] [expr {$y_one + 0.12}] 2 output signal
    pin VDD 0 [expr {$T(vdd_y) - $half}] 1.0 [expr {$T(vdd_y) + $half}] 3 inout power
    pin VSS 0 [expr {-$half}] 1.0 $half 4 inout ground
    pin VSS 0 [expr {$T(height) - $half}] 1.0 [expr {$T(height) + $half}] 4 inout ground

    return [dict create width $width q1 $q1 q2 $q2 sites $sites]
}
