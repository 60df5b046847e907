namespace eval yucla::design {
    variable keys {
        band_low_ghz band_high_ghz source_ohm load_ohm
        vcc_v vdd12_v supply_budget_ma supply_max_ma bias_low bias_high
        s11_max_db nf_max_db s21_min_db mu_min mu_low_ghz mu_high_ghz wiring_factor junction_max_c
        q1_vce_v q2_nx q2_vce_v qr_nx vb2_divider_ua vb2_switch_w_um vb2_switch_ng
        cin_reactance_max_ohm mim_side_min_um mim_side_max_um vb2_cap_side_um vb1_decouple_pf vcc_decouple_pf
        pad_side_um pad_shield_metal feed_metal feed_width_um feed_in_length_um feed_out_length_um
        spiral_width_min_um spiral_width_max_um spiral_space_min_um spiral_outer_max_um spiral_turns_max spiral_feed_um
        spiral_clearance_um
        wire_ph_per_um q2_base_loop_um q1_emitter_ground_um
        rppd_width_um
    }
    variable counts {q2_nx qr_nx vb2_switch_ng spiral_turns_max pad_shield_metal feed_metal}
}

# Reads a design file of `set key value` lines. Every key must be known, numeric and given once.
# Counts read as integers and every other value as a double.
proc yucla::design::read {path} {
    variable keys
    variable counts
    set design {}
    foreach entry [yucla::kit::content_lines $path "yucla: cannot read the design file $path"] {
        lassign $entry number text
        if {![regexp {^set\s+([A-Za-z0-9_]+)\s+(\S+)\s*(?:;\s*#.*)?$} $text -> key value]} {
            error "yucla: $path:$number: cannot read '$text' (a line is `set key value`)"
        }
        if {$key ni $keys} {
            error "yucla: $path:$number: unknown key $key"
        }
        set read [yucla::kit::setting $path:$number $key $value $counts]
        if {[dict exists $design $key]} {
            error "yucla: $path:$number: $key is set twice"
        }
        dict set design $key $read
    }
    foreach key $keys {
        if {![dict exists $design $key]} {
            error "yucla: the design file $path has no $key"
        }
    }
    check $design $path
    return $design
}

proc yucla::design::check {design path} {
    dict with design {}
    if {$band_low_ghz <= 0 || $band_high_ghz <= $band_low_ghz} {
        error "yucla: $path: the band [format %g $band_low_ghz] to [format %g $band_high_ghz] GHz is empty"
    }
    foreach key {source_ohm load_ohm vcc_v vdd12_v supply_budget_ma supply_max_ma wiring_factor q2_nx qr_nx
            spiral_clearance_um} {
        if {[dict get $design $key] <= 0} {
            error "yucla: $path: $key must be positive"
        }
    }
    if {$s11_max_db >= 0} {
        error "yucla: $path: s11_max_db must be negative"
    }
    if {$bias_low > 1.0 || $bias_high < 1.0} {
        error "yucla: $path: bias_low must be at most 1 and bias_high at least 1"
    }
}

# Spiral limits in the form that yucla::spiral takes
proc yucla::design::spiral_limits {design {path "the design"}} {
    foreach key {spiral_width_min_um spiral_width_max_um spiral_space_min_um spiral_outer_max_um spiral_turns_max spiral_feed_um} {
        if {![dict exists $design $key]} {
            error "yucla: $path has no $key"
        }
    }
    dict create width_min [dict get $design spiral_width_min_um] width_max [dict get $design spiral_width_max_um] \
        space_min [dict get $design spiral_space_min_um] outer_max [dict get $design spiral_outer_max_um] \
        turns_max [dict get $design spiral_turns_max] feed [dict get $design spiral_feed_um]
}
