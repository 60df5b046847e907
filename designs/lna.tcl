# K-band cascode LNA on npn13G2 with dual-LC tank matching

# band and ports
set band_low_ghz 22
set band_high_ghz 38
set source_ohm 50
set load_ohm 50

# supplies and current
set vcc_v 2.5
set vdd12_v 1.2
set supply_budget_ma 9.0
set supply_max_ma 11.5

# spread of the bias cell's current, taken at slow_hot and fast_cold
set bias_low 0.88
set bias_high 1.12

# the sizing's own targets, tighter than the specification
set s11_max_db -11.5
set nf_max_db 4.0
set s21_min_db 11
set mu_min 1.05
set mu_low_ghz 1
set mu_high_ghz 100
set wiring_factor 2
set junction_max_c 125

# transistors
set q1_vce_v 1.2
set q2_nx 6
set q2_vce_v 1.2
set qr_nx 1
set vb2_divider_ua 400
set vb2_switch_w_um 100
set vb2_switch_ng 10

# capacitors
set cin_reactance_max_ohm 3
set mim_side_min_um 2
set mim_side_max_um 75
set vb2_cap_side_um 16
set vb1_decouple_pf 10
set vcc_decouple_pf 20

# fixed capacitance on RFIN and RFOUT, metals counted from Metal1 = 1 to TopMetal2 = 7
set pad_side_um 50
set pad_shield_metal 1
set feed_metal 7
set feed_width_um 6
set feed_in_length_um 20
set feed_out_length_um 20

# spirals, octagons on TopMetal2
set spiral_width_min_um 2.0
set spiral_width_max_um 10
set spiral_space_min_um 2.1
set spiral_outer_max_um 150
set spiral_turns_max 2
set spiral_feed_um 6

# clear distance from every IND box to other metal, held by rules/layout_check.py (doc/layout.rst)
set spiral_clearance_um 10

# wiring inductance, drawn lengths of the loops at Q2's base and Q1's emitter ground
set wire_ph_per_um 0.8
set q2_base_loop_um 12
set q1_emitter_ground_um 10

# resistors
set rppd_width_um 2.0
