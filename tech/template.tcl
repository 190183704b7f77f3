# Double-height template of the vultar cells, in um. Every layout script,
# the LEF writer and the tests read these values.

namespace eval vultar {
    variable T
    array set T {
        site_width      0.48
        height          7.56
        row_height      3.78
        grid            0.005

        rail_width      0.44
        vss_low_y       0.0
        vdd_y           3.78
        vss_high_y      7.56

        nwell_low       1.75
        nwell_high      5.81
        nwell_overhang  0.24

        ptap_half       0.15
        ntap_half       0.15
        tap_ring_reach  0.20
        edge_diff       0.15
        edge_strip      0.36
        edge_metal2     0.105
        edge_via1       0.11

        track_x0        0.24
        track_x         0.48
        track_y0        0.21
        track_y         0.42

        npn_origin_y    3.555
        npn_psd_half_x  3.35
        npn_psd_low     -3.33
        npn_psd_high    3.78
        npn_pitch_x     5.80
        npn_nx_step     1.85
        npn_clearance   0.40

        emitter_half    0.35
        gap_half        0.57
        plate_half      0.925
        plate_top       0.77
        bridge_low      4.565
        bridge_height   0.40
        bridge_leg      0.40
        bridge_space    0.24
    }

    # Rows of the lower half, as in the kit's cells. The upper half is their
    # mirror about the middle rail.
    variable mos_row
    array set mos_row {
        n_top        1.33
        n_bottom_min 0.59
        p_bottom     2.06
        p_top_max    3.18
        y_between    1.695
        above_gap    0.29
        y_above_max  3.26
    }
}

# GRID

proc vultar::on_grid {value} {
    variable T
    set steps [expr {$value / $T(grid)}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

proc vultar::snap {value} {
    variable T
    return [expr {round($value / $T(grid)) * $T(grid)}]
}
