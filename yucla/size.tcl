package require math::optimize

namespace eval yucla::size {
    namespace import ::yucla::network::cadd ::yucla::network::csub ::yucla::network::cmul \
        ::yucla::network::cdiv ::yucla::network::cinv ::yucla::network::cscale ::yucla::network::cabs
    variable emitter_area 0.063
    variable candidates_max 3
    variable budget_fill 0.8
}

proc yucla::size::pi2 {} {
    expr {2.0 * acos(-1.0)}
}

# Step 1: the densities between the least NFmin at the top of the band and the fT peak
proc yucla::size::densities {series f_high_ghz} {
    set noise_column nfmin[noise_column $f_high_ghz]_db
    set amplifying [yucla::table::amplifying $series $f_high_ghz]
    set quiet [yucla::table::least $amplifying $noise_column]
    set fastest [yucla::table::peak $series ft_ghz]
    set low [dict get $quiet density_ma_um2]
    set high [dict get $fastest density_ma_um2]
    set picked {}
    foreach row $series {
        if {[yucla::table::within [dict get $row density_ma_um2] $low $high]} {
            lappend picked $row
        }
    }
    return $picked
}

# The characterised noise frequency nearest to f
proc yucla::size::noise_column {f_ghz} {
    set best ""
    foreach fk $yucla::device::noise_frequencies {
        if {$best eq "" || abs($fk - $f_ghz) < abs($best - $f_ghz)} {
            set best $fk
        }
    }
    return $best
}

# A quick device: the hybrid-pi of a table row with the table's noise
proc yucla::size::quick_device {model row f noisy} {
    set y [yucla::device::hybrid_y $model $f]
    if {!$noisy} {
        return [list $y [list {{0.0 0.0} {0.0 0.0}} {{0.0 0.0} {0.0 0.0}}]]
    }
    list $y [yucla::device::correlation [yucla::device::table_noise $row $f] $y]
}

# Q1 at collector current ic (A) and Q2 carrying it, from the tables of one corner
proc yucla::size::quick_pair {context corner ic} {
    variable emitter_area
    set design [dict get $context design]
    set table [dict get $context tables $corner]
    set section [yucla::kit::hbt_section [dict get $context corners $corner hbt]]
    set temp [dict get $context corners $corner temp]
    set nx1 [dict get $context q1_nx]
    set nx2 [dict get $design q2_nx]
    set row1 [yucla::lna::row_at $table $nx1 [dict get $design q1_vce_v] [expr {$ic * 1e3 / ($nx1 * $emitter_area)}]]
    set row2 [yucla::lna::row_at $table $nx2 [dict get $design q2_vce_v] [expr {$ic * 1e3 / ($nx2 * $emitter_area)}]]
    set model1 [yucla::device::hybrid $row1 [yucla::kit::emitter_resistance [dict get $context kit] $section $nx1 $temp]]
    set model2 [yucla::device::hybrid $row2 [yucla::kit::emitter_resistance [dict get $context kit] $section $nx2 $temp]]
    dict create row1 $row1 row2 $row2 model1 $model1 model2 $model2 \
        devices [dict create q1 [list yucla::size::quick_device $model1 $row1] q2 [list yucla::size::quick_device $model2 $row2] \
            qr_current [expr {$ic * [dict get $design qr_nx] / $nx1}]]
}

# Step 2: L3 for a real part of Zin equal to the reference at fc, held at the smallest spiral
proc yucla::size::degeneration {model fc zl target l3_least} {
    set r_least [lindex [yucla::stage::zin $model $l3_least $fc $zl] 0]
    if {$r_least >= $target} {
        return [list $l3_least $r_least]
    }
    set low $l3_least
    set high [expr {$l3_least * 2.0}]
    while {[lindex [yucla::stage::zin $model $high $fc $zl] 0] < $target} {
        set high [expr {$high * 2.0}]
        if {$high > 1e-8} {
            error "yucla: no degeneration up to 10 nH brings Re Zin to [format %g $target] ohm"
        }
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[lindex [yucla::stage::zin $model $middle $fc $zl] 0] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set l3 [expr {($low + $high) / 2.0}]
    list $l3 [lindex [yucla::stage::zin $model $l3 $fc $zl] 0]
}

# Noise factor of the degenerated stage when its source is the conjugate of its input impedance
proc yucla::size::matched_noise {model noise l3 f zl} {
    set parameters [yucla::stage::noise $model $noise $l3 $f]
    set ys [cinv [yucla::network::cconj [yucla::stage::zin $model $l3 $f $zl]]]
    set delta [csub $ys [dict get $parameters yopt]]
    expr {[dict get $parameters fmin] + [dict get $parameters rn] / [lindex $ys 0] * ([lindex $delta 0] ** 2 + [lindex $delta 1] ** 2)}
}

# Candidates that spend most of the current budget, since the gain grows with it, in order of
# their noise at the top of the band when matched there
proc yucla::size::candidates {context} {
    variable emitter_area
    variable budget_fill
    set design [dict get $context design]
    set table [dict get $context tables tt]
    set z0 [dict get $design source_ohm]
    set f_high [expr {[dict get $design band_high_ghz] * 1e9}]
    set fc [dict get $context fc]
    set window [dict get $context window]
    set l3_least [dict get $context l3_least]
    set divider [expr {[dict get $design vb2_divider_ua] * 1e-3}]
    set found {}
    set refused {}
    for {set nx 1} {$nx <= 10} {incr nx} {
        set series [yucla::table::series $table $nx [dict get $design q1_vce_v]]
        foreach row [densities $series [dict get $design band_high_ghz]] {
            set ic [dict get $row ic_ma]
            set density [dict get $row density_ma_um2]
            set key "Nx $nx at [format %.2f $density] mA/um2"
            if {$ic + $divider > [dict get $design supply_budget_ma]} {
                lappend refused "$key: [format %.2f [expr {$ic + $divider}]] mA exceeds the budget"
                continue
            }
            if {$ic + $divider < $budget_fill * [dict get $design supply_budget_ma]} {
                lappend refused "$key: [format %.2f [expr {$ic + $divider}]] mA leaves the budget unused"
                continue
            }
            dict set context q1_nx $nx
            if {[catch {quick_pair $context tt [expr {$ic * 1e-3}]} pair]} {
                lappend refused "$key: $pair"
                continue
            }
            set model [dict get $pair model1]
            set zl [list [expr {1.0 / ([dict get $pair row2 gm_ms] * 1e-3)}] 0.0]
            lassign [degeneration $model $fc $zl $z0 $l3_least] l3 req
            lassign $window low high
            if {$req < $low || $req > $high} {
                lappend refused "$key: REQ [format %.1f $req] ohm lies outside the window"
                continue
            }
            set factor [matched_noise $model [yucla::device::table_noise $row $f_high] $l3 $f_high $zl]
            lappend found [dict create nx $nx density $density ic $ic l3 $l3 req $req \
                nf_high [expr {10.0 * log10($factor)}] row $row]
        }
    }
    dict create found [lsort -real -command yucla::size::by_noise $found] refused $refused
}

proc yucla::size::by_noise {a b} {
    set na [dict get $a nf_high]
    set nb [dict get $b nf_high]
    if {$na < $nb} {
        return -1
    } elseif {$na > $nb} {
        return 1
    }
    expr {[dict get $a ic] < [dict get $b ic] ? -1 : ([dict get $a ic] > [dict get $b ic] ? 1 : 0)}
}

# Steps 3 to 5: the series tank from the stage's own reactance, then Z1 of the shunt tank for
# the least worst reflection over the band
proc yucla::size::tanks {context model l3 zl} {
    set design [dict get $context design]
    set z0 [dict get $design source_ohm]
    set fc [dict get $context fc]
    set fa [expr {[dict get $design band_low_ghz] * 1e9}]
    set fb [expr {[dict get $design band_high_ghz] * 1e9}]
    set xa [lindex [yucla::stage::zin $model $l3 $fa $zl] 1]
    set xb [lindex [yucla::stage::zin $model $l3 $fb $zl] 1]
    set wa [expr {[pi2] * $fa}]
    set wb [expr {[pi2] * $fb}]
    set elastance [expr {($xa / $wa - $xb / $wb) / (1.0 / ($wb * $wb) - 1.0 / ($wa * $wa))}]
    set effective [expr {$xb / $wb + $elastance / ($wb * $wb)}]
    set ceff [expr {1.0 / $elastance}]
    set wc [expr {[pi2] * $fc}]
    set l2 [expr {1.0 / ($wc * $wc * $ceff) - $effective}]
    set z2 [expr {1.0 / ($wc * $ceff)}]
    set req [lindex [yucla::stage::zin $model $l3 $fc $zl] 0]
    set band [dict get $context band]

    set worst [list apply {{band model l3 zl l2 wc z0 z1} {
        set l1 [expr {$z1 / $wc}]
        set c1 [expr {1.0 / ($wc * $z1)}]
        set largest 0.0
        foreach f $band {
            set w [expr {2.0 * acos(-1.0) * $f}]
            set series [yucla::network::cadd [yucla::stage::zin $model $l3 $f $zl] [list 0.0 [expr {$w * $l2}]]]
            set y [yucla::network::cadd [list 0.0 [expr {$w * $c1 - 1.0 / ($w * $l1)}]] [yucla::network::cinv $series]]
            set gamma [yucla::matching::reflection [yucla::network::cinv $y] $z0]
            set largest [expr {max($largest, $gamma)}]
        }
        return $largest
    }} $band $model $l3 $zl $l2 $wc $z0]
    # Z1 above REQ^2 / Z2, so that the network crosses the real axis three times
    set lowest [expr {1.001 * $req * $req / $z2}]
    lassign [math::optimize::min_bound_1d $worst $lowest [expr {max(400.0, 4.0 * $lowest)}] -relerror 1e-6] z1 gamma
    dict create fc $fc ceff $ceff leff $effective l2 $l2 z2 $z2 req $req z1 $z1 \
        l1 [expr {$z1 / $wc}] cshunt [expr {1.0 / ($wc * $z1)}] gamma $gamma \
        ideal [yucla::matching::crossings $fc $z1 $z2 $req]
}

# Spiral of an inductance with the width and turns of a chosen one, its inner size solved again
proc yucla::size::respiral {spiral l context} {
    set limits [dict get $context spiral_limits]
    set w [dict get $spiral w]
    set s [dict get $spiral s]
    set nr [dict get $spiral nr]
    set feed [dict get $limits feed]
    set low [lindex [yucla::spiral::least_inner $w $s] 1]
    if {[dict get [yucla::spiral::model $w $s $low $nr 1.0 27 $feed] l_h] > $l} {
        return [yucla::spiral::model $w $s $low $nr 1.0 27 $feed]
    }
    set high [expr {$low * 2.0}]
    while {[dict get [yucla::spiral::model $w $s $high $nr 1.0 27 $feed] l_h] < $l} {
        set high [expr {$high * 2.0}]
    }
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[dict get [yucla::spiral::model $w $s $middle $nr 1.0 27 $feed] l_h] < $l} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set d [format %.3f [expr {round(($low + $high) / 2.0 / 0.005) * 0.005}]]
    yucla::spiral::model $w $s $d $nr 1.0 27 $feed
}

proc yucla::size::spiral_for {l context} {
    yucla::spiral::choose $l [dict get $context spiral_limits] [dict get $context fc]
}

# The sized values as one dict, from the design's choices and the free values
proc yucla::size::assemble {context free} {
    set design [dict get $context design]
    set sized [dict get $context fixed]
    foreach name {l1 l2 l3 l4} {
        set spiral [dict get $free $name]
        foreach key {w s d nr} {
            dict set sized ${name}_$key [dict get $spiral $key]
        }
        dict set sized ${name}_ph [expr {[dict get $spiral l_h] * 1e12}]
    }
    foreach name {c1 cin cout} {
        dict set sized ${name}_side [dict get $free ${name}_side]
    }
    set width [dict get $context design rppd_width_um]
    foreach name {rd rsh} {
        dict set sized ${name}_ohm [dict get $free $name]
        dict set sized ${name}_w $width
        dict set sized ${name}_l [yucla::passive::rppd_length [dict get $free $name] $width]
    }
    set plate [expr {[yucla::passive::mim_plate [dict get $free cout_side]] * 1e15}]
    dict set sized cout_plate_ff [format %.4g $plate]
    dict set sized rfout_fixed_ff [format %.4g [expr {[dict get $sized pad_ff] + [dict get $sized feed_out_ff] + $plate}]]
    return $sized
}

# Corner models of a sized design with devices from the tables
proc yucla::size::quick_models {context sized {corners ""}} {
    set models {}
    if {$corners eq ""} {
        set corners [dict keys [dict get $context corners]]
    }
    foreach corner $corners {
        if {[dict exists $context measured]} {
            set measured [dict get $context measured]
            set devices [dict create q1 [list yucla::device::measured [dict get $measured $corner q1]] \
                q2 [list yucla::device::measured [dict get $measured $corner q2]] qr_current [dict get $measured $corner ib1]]
        } else {
            set devices [dict get $context pairs $corner devices]
        }
        dict set models $corner [yucla::lna::corner_model $sized [dict get $context design] $corner \
            [dict get $context corners $corner] [dict get $context passives $corner] $devices]
    }
    return $models
}

# Least margin of the targets over the corners, at a few points of the band
# Band figures with the wiring estimates once and without them, the worst of the two kept for
# each figure. The extraction that sign-off judges holds no wiring inductance, and silicon does.
proc yucla::size::band {model points z0} {
    set result [yucla::lna::evaluate $model $points {} 1.0 $z0]
    set bare [dict get [yucla::lna::evaluate $model $points {} 0.0 $z0] worst]
    set worst [dict get $result worst]
    foreach {name sense} {s11 greatest s21 least nf greatest} {
        lassign [dict get $bare $name] value f
        set worst [yucla::lna::keep_worst $worst $name $value $f $sense]
    }
    dict set result worst $worst
    return $result
}

proc yucla::size::margin {context sized points} {
    set design [dict get $context design]
    set least 1e9
    set factor [dict get $design wiring_factor]
    foreach {corner model} [quick_models $context $sized] {
        set worst [dict get [band $model $points [dict get $design source_ohm]] worst]
        set mu [yucla::lna::evaluate $model {} [dict get $context mu_points] $factor [dict get $design source_ohm]]
        dict set worst mu [dict get $mu worst mu]
        set least [expr {min($least, [dict get $design s11_max_db] - [lindex [dict get $worst s11] 0],
            [dict get $design nf_max_db] - [lindex [dict get $worst nf] 0],
            [lindex [dict get $worst s21] 0] - [dict get $design s21_min_db],
            10.0 * ([lindex [dict get $worst mu] 0] - [dict get $design mu_min]))}]
    }
    return $least
}

# Step 6: L4, RD, COUT and RSH for the greatest least gain over the band, with mu held
proc yucla::size::load {context free} {
    set design [dict get $context design]
    set points [dict get $context coarse]
    set objective [list apply {{context free l4 rd cout rsh} {
        if {$l4 < 40.0 || $rd < 50.0 || $cout < 40.0 || $rsh < 100.0 || $rsh > 5000.0 || $rd > 5000.0 || $cout > 2000.0} {
            return 1e3
        }
        if {[catch {
            dict set free l4 [yucla::size::spiral_for [expr {$l4 * 1e-12}] $context]
            dict set free rd $rd
            dict set free rsh $rsh
            dict set free cout_side [yucla::passive::mim_side [expr {$cout * 1e-15}] [dict get $context mim_limits]]
        }]} {
            return 1e3
        }
        set sized [yucla::size::assemble $context $free]
        set design [dict get $context design]
        set model [dict get [yucla::size::quick_models $context $sized tt] tt]
        set result [yucla::lna::evaluate $model [dict get $context coarse] [dict get $context mu_points] [dict get $design wiring_factor] [dict get $design source_ohm]]
        set worst [dict get $result worst]
        set shortfall [expr {max(0.0, [dict get $design mu_min] + 0.02 - [lindex [dict get $worst mu] 0])}]
        expr {-[lindex [dict get $worst s21] 0] + 200.0 * $shortfall}
    }} $context $free]
    # Every search of the load starts from the same plain point. Starting from the last result
    # was tried and ended in a poorer local optimum (S11 at slow_hot 0.7 dB worse).
    set start {150.0 700.0 150.0 650.0}
    set result [math::optimize::nelderMead $objective $start -scale {60.0 300.0 80.0 300.0} -ftol 1e-5 -maxiter 160]
    lassign [dict get $result x] l4 rd cout rsh
    dict set free l4 [spiral_for [expr {$l4 * 1e-12}] $context]
    dict set free rd [expr {round($rd)}]
    dict set free rsh [expr {round($rsh)}]
    dict set free cout_side [yucla::passive::mim_side [expr {$cout * 1e-15}] [dict get $context mim_limits]]
    return $free
}

# Real-axis crossings of the whole LNA's Zin at tt, between half the bottom and twice the top of
# the band
proc yucla::size::real_crossings {context sized step_ghz} {
    set design [dict get $context design]
    set z0 [dict get $design source_ohm]
    set model [dict get [quick_models $context $sized tt] tt]
    set low [expr {int(ceil([dict get $design band_low_ghz] / 2.0 / $step_ghz)) * $step_ghz}]
    set samples {}
    foreach f [yucla::lna::frequencies $low [expr {2 * [dict get $design band_high_ghz]}] $step_ghz] {
        set s [dict get [yucla::network::two_port [yucla::lna::circuit $model $f 1.0 0] rfin rfout $z0 290.0 0] s]
        set gamma [lindex $s 0 0]
        lappend samples [list $f [cscale [cdiv [cadd {1.0 0.0} $gamma] [csub {1.0 0.0} $gamma]] $z0]]
    }
    yucla::matching::find_crossings $samples
}

# Step 7: the input network polished on drawn spirals over the three corners. L1, L2, C1 and L3
# move together for the greatest least margin, keeping the three crossings of the real network. Nelder-Mead starts again from where it stopped,
# because its simplex tends to collapse early on this objective.
proc yucla::size::polish {context free {passes 1}} {
    set objective [list apply {{context free l1 l2 c1 l3} {
        if {$l1 < 30.0 || $l2 < 30.0 || $c1 < 1.0 || $l3 * 1e-12 < [dict get $context l3_least]} {
            return 1e3
        }
        if {[catch {
            foreach name {l1 l2 l3} {
                dict set free $name [yucla::size::respiral [dict get $free $name] [expr {[set $name] * 1e-12}] $context]
            }
            dict set free c1_side [yucla::passive::mim_side [expr {$c1 * 1e-15}] [dict get $context mim_limits]]
        }]} {
            return 1e3
        }
        set sized [yucla::size::assemble $context $free]
        set shortfall [expr {3 - [llength [yucla::size::real_crossings $context $sized 2]]}]
        expr {-[yucla::size::margin $context $sized [dict get $context coarse]] + max(0, $shortfall)}
    }} $context $free]
    set c1 [yucla::passive::mim [dict get $free c1_side]]
    set x [list [expr {[dict get $free l1 l_h] * 1e12}] [expr {[dict get $free l2 l_h] * 1e12}] [expr {$c1 * 1e15}] \
        [expr {[dict get $free l3 l_h] * 1e12}]]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set result [math::optimize::nelderMead $objective $x -scale {40.0 40.0 15.0 5.0} -ftol 1e-6 -maxiter 120]
        set x [dict get $result x]
    }
    lassign $x l1 l2 c1 l3
    foreach name {l1 l2 l3} {
        dict set free $name [spiral_for [expr {[set $name] * 1e-12}] $context]
    }
    dict set free c1_side [yucla::passive::mim_side [expr {$c1 * 1e-15}] [dict get $context mim_limits]]
    return $free
}

# A deck of the bias chain at one corner: the operating point alone, or with Q1 or Q2 isolated
# for an S-parameter and noise run
proc yucla::size::deck {context sized corner which ib1} {
    set design [dict get $context design]
    set limits [dict get $context corners $corner]
    set passives [dict get $context passives $corner]
    set model [yucla::lna::corner_model $sized $design $corner $limits $passives {}]
    set rbase [expr {[dict get $model l1 r_dc] + [dict get $model l2 r_dc]}]
    set lines [list "* Yucla: $which of the LNA at $corner" \
        ".lib cornerHBT.lib [yucla::kit::hbt_section [dict get $limits hbt]]" \
        ".lib cornerMOShv.lib mos_[dict get $limits process]" \
        ".temp [dict get $limits temp]" \
        "VCC vcc 0 dc [dict get $limits vdd]" \
        "VEN en 0 dc [dict get $limits params vdd12]" \
        "IB1 0 vb1 dc [format %.6g $ib1]" \
        "XQR vb1 vb1 0 0 tr npn13G2_5t Nx=[dict get $sized qr_nx]" \
        "RBASE vb1 b1x [format %.6g $rbase]" \
        "LB1 b1x b1 1" \
        "XQ1 c1 b1 e1 0 t1 npn13G2_5t Nx=[dict get $sized q1_nx]" \
        "RE1 e1 0 [format %.6g [dict get $model l3 r_dc]]" \
        "CE1 e1 0 1" \
        "VIC1 e2 e2m dc 0" \
        "LC1 e2m c1 1" \
        "XQ2 c2 b2 e2 0 t2 npn13G2_5t Nx=[dict get $sized q2_nx]" \
        "RTOP vcc d2 [format %.6g [dict get $model vb2_top]]" \
        "RBOT d2 nb [format %.6g [dict get $model vb2_bottom]]" \
        "XSW nb en 0 0 sg13_hv_nmos w=[yucla::netlist::um [dict get $sized vb2_switch_w]] l=0.45u ng=[dict get $sized vb2_switch_ng]" \
        "LB2 d2 b2 1" \
        "VIC2 vcc vccq dc 0" \
        "RL4 vccq c2x [format %.6g [dict get $model l4 r_dc]]" \
        "LC2 c2x c2 1"]
    switch -- $which {
        q1 {
            lappend lines "CP1 p1 b1 1" "CP2 p2 c1 1"
        }
        q2 {
            lappend lines "CE2 e2 0 1" "CP1 p1 b2 1" "CP2 p2 c2 1"
        }
    }
    if {$which ne "op"} {
        lappend lines "V1 p1 0 dc 0 ac 1 portnum 1 z0 50" "V2 p2 0 dc 0 ac 0 portnum 2 z0 50"
    }
    lappend lines ".control" "op" \
        "let ic1 = i(VIC1)" "let ic2 = i(VIC2)" "let icc = -i(VCC)" \
        "let vce1 = v(c1) - v(e1)" "let vce2 = v(c2) - v(e2)" "let vb2 = v(d2)" \
        "let trise1 = v(t1)" "let trise2 = v(t2)" \
        "print ic1 ic2 icc vce1 vce2 vb2 trise1 trise2"
    if {$which ne "op"} {
        lappend lines "sp lin 100 1G 100G 1"
        foreach r {1 2} {
            foreach c {1 2} {
                lappend lines "let y$r${c}r = real(Y_${r}_$c)" "let y$r${c}i = imag(Y_${r}_$c)"
            }
        }
        lappend lines "let nfmin = real(NFmin)" "let rn = real(Rn)" "let soptr = real(SOpt)" "let sopti = imag(SOpt)" \
            "print y11r y11i y12r y12i" "print y21r y21i y22r y22i" "print nfmin rn soptr sopti"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

proc yucla::size::spice {context decks} {
    variable runs
    incr runs [dict size $decks]
    yucla::spice::run $decks [dict get $context kit] [dict get $context folder] [dict get $context jobs]
}

set yucla::size::operating {ic1 ic2 icc vce1 vce2 vb2 trise1 trise2}

# Step 8, measured: the devices at their operating point in the bias chain, one ngspice run a
# device and corner, after the replica current is trimmed at tt
proc yucla::size::measure {context sized {trim 1}} {
    variable operating
    set target [expr {[dict get $sized q1_ic_ma] * 1e-3}]
    if {$trim} {
        set ib1 [expr {$target * [dict get $sized qr_nx] / [dict get $sized q1_nx]}]
    } else {
        set ib1 [expr {[dict get $sized ib1_ua] * 1e-6}]
    }
    for {set pass 0} {$trim && $pass < 2} {incr pass} {
        set text [dict get [spice $context [dict create op [deck $context $sized tt op $ib1]]] op]
        set figures [yucla::spice::figures $text $operating]
        set ib1 [expr {$ib1 * $target / [dict get $figures ic1]}]
    }
    set decks {}
    foreach corner [dict keys [dict get $context corners]] {
        set current [expr {$ib1 * [dict get $context bias $corner]}]
        foreach which {q1 q2} {
            dict set decks [list $corner $which] [deck $context $sized $corner $which $current]
        }
    }
    set outputs [spice $context $decks]
    set measured [dict create ib1 $ib1]
    set names {frequency y11r y11i y12r y12i y21r y21i y22r y22i nfmin rn soptr sopti}
    foreach corner [dict keys [dict get $context corners]] {
        set kelvin [expr {[dict get $context corners $corner temp] + 273.15}]
        foreach which {q1 q2} {
            set text [dict get $outputs [list $corner $which]]
            dict set measured $corner $which [yucla::device::from_vectors [yucla::spice::vectors $text $names] $kelvin]
            dict set measured $corner op [yucla::spice::figures $text $operating]
        }
        dict set measured $corner ib1 [expr {$ib1 * [dict get $context bias $corner]}]
    }
    return $measured
}

proc yucla::size::context {option} {
    set design [yucla::design::read [dict get $option design]]
    set kit [dict get $option kit]
    yucla::kit::root $kit
    set corners [yucla::kit::corners [dict get $option limits]]
    foreach name {tt slow_hot fast_cold} {
        if {![dict exists $corners $name]} {
            error "yucla: [dict get $option limits] has no corner $name"
        }
    }
    set low [dict get $design band_low_ghz]
    set high [dict get $design band_high_ghz]
    set noise $yucla::device::noise_frequencies
    if {$low < [lindex $noise 0] || $high > [lindex $noise end]} {
        error "yucla: the band [format %g $low] to [format %g $high] GHz lies outside the table's frequencies, [lindex $noise 0] to [lindex $noise end] GHz"
    }
    set context [dict create design $design kit $kit folder [dict get $option folder] jobs [dict get $option jobs]]
    dict set context corners $corners
    dict for {name corner} $corners {
        dict set context tables $name [yucla::table::read [file join [dict get $option tables] npn13g2_$name.table]]
        dict set context passives $name [yucla::kit::passives $kit $corner]
    }
    dict set context bias [dict create tt 1.0 slow_hot [dict get $design bias_low] fast_cold [dict get $design bias_high]]
    dict set context fc [expr {sqrt($low * $high) * 1e9}]
    dict set context band [yucla::lna::frequencies $low $high 1]
    dict set context coarse [yucla::lna::frequencies $low $high 4]
    dict set context mu_points [yucla::lna::frequencies [dict get $design mu_low_ghz] [dict get $design mu_high_ghz] 11]
    dict set context mu_range [yucla::lna::frequencies [dict get $design mu_low_ghz] [dict get $design mu_high_ghz] 1]
    dict set context window [yucla::matching::window [dict get $design source_ohm] [dict get $design s11_max_db]]
    dict set context spiral_limits [yucla::design::spiral_limits $design]
    dict set context l3_least [dict get [yucla::spiral::smallest [dict get $context spiral_limits]] l_h]
    dict set context mim_limits [list [dict get $design mim_side_min_um] [dict get $design mim_side_max_um]]
    return $context
}

# Values that follow from the candidate and the design's choices
proc yucla::size::fixed {context candidate} {
    variable emitter_area
    set design [dict get $context design]
    set fixed [dict create q1_nx [dict get $candidate nx] q2_nx [dict get $design q2_nx] qr_nx [dict get $design qr_nx] \
        q1_density [format %.4g [dict get $candidate density]] q1_ic_ma [format %.4g [dict get $candidate ic]]]

    # VB2 divider: Q1's collector at its design VCE
    set density2 [expr {[dict get $candidate ic] / ([dict get $design q2_nx] * $emitter_area)}]
    set row2 [yucla::lna::row_at [dict get $context tables tt] [dict get $design q2_nx] [dict get $design q2_vce_v] $density2]
    set vb2 [expr {[dict get $design q1_vce_v] + [dict get $row2 vbe_v]}]
    set divider [expr {[dict get $design vb2_divider_ua] * 1e-6}]
    dict set fixed vb2_v [format %.4g $vb2]
    dict set fixed vb2_bottom_ohm [expr {round($vb2 / $divider)}]
    dict set fixed vb2_top_ohm [expr {round(([dict get $design vcc_v] - $vb2) / ($divider + [dict get $row2 ib_ua] * 1e-6))}]
    dict set fixed vb2_cap_w [dict get $design vb2_cap_side_um]
    dict set fixed vb2_cap_l [dict get $design vb2_cap_side_um]

    set width [dict get $design rppd_width_um]
    foreach name {vb2_top vb2_bottom} {
        dict set fixed ${name}_w $width
        dict set fixed ${name}_l [yucla::passive::rppd_length [dict get $fixed ${name}_ohm] $width]
    }
    dict set fixed spiral_feed [dict get $design spiral_feed_um]
    dict set fixed vb2_switch_w [dict get $design vb2_switch_w_um]
    dict set fixed vb2_switch_ng [dict get $design vb2_switch_ng]

    # VB1 and VCC decoupling as arrays of the largest MIMs
    set largest [dict get $design mim_side_max_um]
    foreach name {vb1 vcc} {
        set total [expr {[dict get $design ${name}_decouple_pf] * 1e-12}]
        set count [expr {int(ceil($total / [yucla::passive::mim $largest]))}]
        dict set fixed ${name}_decouple_count $count
        dict set fixed ${name}_decouple_side [yucla::passive::mim_side [expr {$total / $count}] [dict get $context mim_limits]]
    }

    # CIN from its largest reactance at the bottom of the band
    set cin [expr {1.0 / ([pi2] * [dict get $design band_low_ghz] * 1e9 * [dict get $design cin_reactance_max_ohm])}]
    dict set fixed cin_side [yucla::passive::mim_side $cin [dict get $context mim_limits]]

    # fixed capacitance on the ports, which the schematic leaves to the pads and wiring
    set pad [yucla::passive::pad [dict get $design pad_side_um] [dict get $design pad_shield_metal]]
    set feed_in [yucla::passive::feed [dict get $design feed_metal] [dict get $design feed_width_um] [dict get $design feed_in_length_um]]
    set feed_out [yucla::passive::feed [dict get $design feed_metal] [dict get $design feed_width_um] [dict get $design feed_out_length_um]]
    dict set fixed pad_ff [format %.4g [expr {$pad * 1e15}]]
    dict set fixed feed_in_ff [format %.4g [expr {$feed_in * 1e15}]]
    dict set fixed feed_out_ff [format %.4g [expr {$feed_out * 1e15}]]
    dict set fixed cin_plate_ff [format %.4g [expr {[yucla::passive::mim_plate [dict get $fixed cin_side]] * 1e15}]]
    dict set fixed rfin_fixed_ff [format %.4g [expr {($pad + $feed_in + [yucla::passive::mim_plate [dict get $fixed cin_side]]) * 1e15}]]

    # wiring inductance estimates, once
    set per [dict get $design wire_ph_per_um]
    dict set fixed q2_base_loop_ph [format %.4g [expr {$per * [dict get $design q2_base_loop_um]}]]
    dict set fixed q1_emitter_ground_ph [format %.4g [expr {$per * [dict get $design q1_emitter_ground_um]}]]
    return $fixed
}

proc yucla::size::pairs {context sized} {
    set pairs {}
    dict set context q1_nx [dict get $sized q1_nx]
    foreach corner [dict keys [dict get $context corners]] {
        dict set pairs $corner [quick_pair $context $corner [expr {[dict get $sized q1_ic_ma] * 1e-3 * [dict get $context bias $corner]}]]
    }
    return $pairs
}

# Steps 3 to 8 for one candidate
proc yucla::size::candidate {context candidate} {
    set design [dict get $context design]
    set fixed [fixed $context $candidate]
    dict set context fixed $fixed
    dict set context pairs [pairs $context $fixed]
    set pair [dict get $context pairs tt]
    set model [dict get $pair model1]
    set zl [list [expr {1.0 / ([dict get $pair row2 gm_ms] * 1e-3)}] 0.0]
    set wiring [expr {[dict get $fixed q1_emitter_ground_ph] * 1e-12}]
    set l3 [dict get $candidate l3]
    set tanks [tanks $context $model [expr {$l3 + $wiring}] $zl]

    # spirals of the analytic values, and C1 as what the shunt tank leaves over
    set free [dict create l3 [spiral_for $l3 $context] l1 [spiral_for [dict get $tanks l1] $context] \
        l2 [spiral_for [dict get $tanks l2] $context]]
    set shunt [expr {[dict get $tanks cshunt] - [dict get $fixed rfin_fixed_ff] * 1e-15 \
        - [dict get $free l1 c_ox] / 2.0 - [dict get $free l2 c_ox] / 2.0}]
    set least [yucla::passive::mim [dict get $design mim_side_min_um]]
    dict set free c1_side [yucla::passive::mim_side [expr {max($shunt, $least)}] [dict get $context mim_limits]]
    dict set free cin_side [dict get $fixed cin_side]

    # the load from a plain start, then the input network on it, then the load again
    dict set free l4 [spiral_for 150e-12 $context]
    dict set free rd 700.0
    dict set free rsh 650.0
    dict set free cout_side [yucla::passive::mim_side 150e-15 [dict get $context mim_limits]]
    set free [load $context $free]
    set free [polish $context $free]
    set free [load $context $free]
    dict create context $context free $free tanks $tanks sized [assemble $context $free]
}

# Worst figures of each corner and the targets missed
proc yucla::size::judge {context models factor} {
    set design [dict get $context design]
    set z0 [dict get $design source_ohm]
    set results {}
    set misses {}
    foreach {corner model} $models {
        set result [band $model [dict get $context band] $z0]
        set mu [yucla::lna::evaluate $model {} [dict get $context mu_range] $factor $z0]
        dict set result mu [dict get $mu mu]
        dict set result worst mu [dict get $mu worst mu]
        dict set results $corner $result
        set worst [dict get $result worst]
        foreach {name target sense} [list s11 [dict get $design s11_max_db] max nf [dict get $design nf_max_db] max \
                                        s21 [dict get $design s21_min_db] min mu [dict get $design mu_min] min] {
            lassign [dict get $worst $name] value f
            if {($sense eq "max" && $value > $target) || ($sense eq "min" && $value < $target)} {
                lappend misses [list $name $corner $value $f $target]
            }
        }
    }
    dict create results $results misses $misses
}

proc yucla::size::least_margin {context judged} {
    set design [dict get $context design]
    set least 1e9
    dict for {corner result} [dict get $judged results] {
        set worst [dict get $result worst]
        set least [expr {min($least, [dict get $design s11_max_db] - [lindex [dict get $worst s11] 0],
            [dict get $design nf_max_db] - [lindex [dict get $worst nf] 0],
            [lindex [dict get $worst s21] 0] - [dict get $design s21_min_db],
            10.0 * ([lindex [dict get $worst mu] 0] - [dict get $design mu_min]))}]
    }
    return $least
}

proc yucla::size::describe_miss {miss} {
    lassign $miss name corner value f target
    set what [dict get {s11 "S11" nf "NF" s21 "S21" mu "mu"} $name]
    set unit [expr {$name eq "mu" ? "" : " dB"}]
    format "%s target %g%s missed at %s: best %.3f%s at %.0f GHz" $what $target $unit $corner $value $unit [expr {$f / 1e9}]
}

# The whole sizing. Returns the sized values, the report text and the number of ngspice runs.
proc yucla::size::run {args} {
    variable runs
    variable candidates_max
    set option [dict create design designs/lna.tcl kit ihp-sg13g2 limits signoff/lna.limits.toml tables sized \
        folder build/yucla/size jobs 2 measure 1]
    foreach {key value} $args {
        dict set option $key $value
    }
    set runs 0
    set started [clock milliseconds]
    set context [context $option]
    set design [dict get $context design]

    # steps 1 and 2
    set listed [candidates $context]
    set found [dict get $listed found]
    if {[llength $found] == 0} {
        error "yucla: no emitter count and current density of Q1 meets the current budget and the S11 window ([lindex [dict get $listed refused] end])"
    }

    # a stage conjugate matched at the top of the band is the least noise the LNA can reach there
    set quietest [lindex $found 0]
    if {[dict get $quietest nf_high] > [dict get $design nf_max_db]} {
        error [format "yucla: the design cannot meet its targets: NF target %g dB, best %.3f dB (Nx %d at %.2f mA/um2 matched at %g GHz)" \
            [dict get $design nf_max_db] [dict get $quietest nf_high] [dict get $quietest nx] [dict get $quietest density] [dict get $design band_high_ghz]]
    }

    # Steps 3 to 7 on the quietest candidates with the tables' devices, then step 8 with the
    # devices measured at their operating points and the passives tuned again on them. The
    # candidate with the greatest least margin is kept.
    set best ""
    set skipped {}
    foreach candidate [lrange $found 0 [expr {$candidates_max - 1}]] {
        if {[catch {candidate $context $candidate} sizing]} {
            lappend skipped "Nx [dict get $candidate nx]: $sizing"
            continue
        }
        set candidate_context [dict get $sizing context]
        set quick [judge $candidate_context [quick_models $candidate_context [dict get $sizing sized]] [dict get $design wiring_factor]]
        dict set sizing quick $quick
        dict set sizing margin [least_margin $context $quick]
        dict set sizing candidate $candidate
        set measured {}
        set judged $quick
        if {[dict get $option measure]} {
            set measured [measure $candidate_context [dict get $sizing sized]]
            dict set candidate_context measured $measured
            set free [polish $candidate_context [dict get $sizing free] 2]
            set free [load $candidate_context $free]
            set sized [assemble $candidate_context $free]
            dict set sized ib1_ua [format %.4g [expr {[dict get $measured ib1] * 1e6}]]
            set judged [judge $candidate_context [quick_models $candidate_context $sized] [dict get $design wiring_factor]]
            dict set sizing sized $sized
            dict set sizing free $free
            dict set sizing context $candidate_context
        }
        dict set sizing measured $measured
        dict set sizing judged $judged
        dict set sizing final_margin [least_margin $context $judged]
        if {$best eq "" || [dict get $sizing final_margin] > [dict get $best final_margin]} {
            set best $sizing
        }
        if {[dict get $sizing final_margin] >= 0} {
            break
        }
    }
    if {$best eq ""} {
        error "yucla: no candidate could be sized ([lindex $skipped end])"
    }
    set context [dict get $best context]
    set sized [dict get $best sized]
    set measured [dict get $best measured]
    set judged [dict get $best judged]

    # the typical corner must hold every target, or the design is out of reach
    foreach miss [dict get $judged misses] {
        if {[lindex $miss 1] eq "tt"} {
            error "yucla: the design cannot meet its targets: [describe_miss $miss]"
        }
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    dict create sized $sized context $context best $best measured $measured judged $judged \
        listed $listed runs $runs seconds $seconds
}

# Source impedance that the input network presents to Q1's base
proc yucla::size::source_impedance {model f z0} {
    set kept {}
    foreach element [yucla::lna::circuit $model $f 1.0 0] {
        if {[lindex $element 0] ne "branch"} {
            continue
        }
        if {[lindex $element 1] in {rfin tank vb1 base1 0} && [lindex $element 2] in {rfin tank vb1 base1 0}} {
            lappend kept $element
        }
    }
    lappend kept [list branch rfin 0 [yucla::network::conductance $z0]]
    lindex [yucla::network::port_impedance $kept base1] 0 0
}

proc yucla::size::f3 {value} {
    format %.3f $value
}

proc yucla::size::report {result command} {
    set context [dict get $result context]
    set design [dict get $context design]
    set sized [dict get $result sized]
    set best [dict get $result best]
    set z0 [dict get $design source_ohm]
    set lines [list "# Generated by $command" ""]

    # step 1
    set series [yucla::table::series [dict get $context tables tt] [dict get $sized q1_nx] [dict get $design q1_vce_v]]
    set f_high [dict get $design band_high_ghz]
    set column [noise_column $f_high]
    set quiet [yucla::table::least [yucla::table::amplifying $series $f_high] nfmin${column}_db]
    set fastest [yucla::table::peak $series ft_ghz]
    lappend lines "== Step 1: current density of Q1" \
        "Table sized/npn13g2_tt.table, Nx [dict get $sized q1_nx], VCE [format %g [dict get $design q1_vce_v]] V." \
        "NFmin at $column GHz is least, [format %.3f [dict get $quiet nfmin${column}_db]] dB, at [dict get $quiet density_ma_um2] mA/um2." \
        "fT peaks, [dict get $fastest ft_ghz] GHz, at [dict get $fastest density_ma_um2] mA/um2." \
        "Candidates lie between the two and spend [format %.0f [expr {$yucla::size::budget_fill * 100}]] to 100 % of the [format %g [dict get $design supply_budget_ma]] mA budget." ""

    # step 2
    set listed [dict get $result listed]
    lappend lines "== Step 2: emitter count and degeneration" \
        "L3 sets Re Zin at fC = [format %.2f [expr {[dict get $context fc] / 1e9}]] GHz to [format %g $z0] ohm, or sits at the smallest spiral, [format %.2f [expr {[dict get $context l3_least] * 1e12}]] pH." \
        "Candidates in order of NF at [format %g $f_high] GHz with the stage conjugate matched:" \
        "nx density_ma_um2 ic_ma l3_ph req_ohm nf_db"
    foreach candidate [dict get $listed found] {
        set mark [expr {[dict get $candidate nx] == [dict get $sized q1_nx] && abs([dict get $candidate density] - [dict get $sized q1_density]) < 1e-3 ? " chosen" : ""}]
        lappend lines [format "%d %.3f %.3f %.2f %.2f %.3f%s" [dict get $candidate nx] [dict get $candidate density] \
            [dict get $candidate ic] [expr {[dict get $candidate l3] * 1e12}] [dict get $candidate req] [dict get $candidate nf_high] $mark]
    }
    lappend lines "[llength [dict get $listed refused]] further points were refused by the budget or the window." \
        "The chosen candidate held a least margin of [format %.3f [dict get $best margin]] (dB, or 10 x mu) in the quick model." ""

    # step 3
    set pair [dict get $context pairs tt]
    set model1 [dict get $pair model1]
    set zl [list [expr {1.0 / ([dict get $pair row2 gm_ms] * 1e-3)}] 0.0]
    set l3 [expr {[dict get $sized l3_ph] * 1e-12 + [dict get $sized q1_emitter_ground_ph] * 1e-12}]
    lappend lines "== Step 3: Zin and Zopt of the degenerated stage at tt" \
        "Hybrid-pi of the table at [dict get $sized q1_density] mA/um2: gm [format %.1f [expr {[dict get $model1 gm] * 1e3}]] mS, CBE [format %.1f [expr {[dict get $model1 cpi] * 1e15}]] fF, CBC [format %.2f [expr {[dict get $model1 cmu] * 1e15}]] fF, RB [format %.2f [dict get $model1 rb]] ohm, RE [format %.3f [dict get $model1 re]] ohm (intrinsic)." \
        "L3 with the emitter ground wiring is [format %.2f [expr {$l3 * 1e12}]] pH, and Q2 loads the collector with [format %.2f [lindex $zl 0]] ohm." \
        "f_ghz zin_re zin_im zopt_re zopt_im nfmin_db"
    set impedances {}
    set model_tt [dict get [quick_models $context $sized tt] tt]
    foreach f [dict get $context band] {
        set zin [yucla::stage::zin $model1 $l3 $f $zl]
        set noise [yucla::stage::noise $model1 [yucla::device::table_noise [dict get $pair row1] $f] $l3 $f]
        set zopt [dict get $noise zopt]
        set zs [source_impedance $model_tt $f $z0]
        lappend lines [format "%.0f %.2f %.2f %.2f %.2f %.3f" [expr {$f / 1e9}] {*}$zin {*}$zopt [expr {10.0 * log10([dict get $noise fmin])}]]
        lappend impedances [format "%.0f %.2f %.2f %.2f %.2f %.2f %.2f" [expr {$f / 1e9}] {*}$zin {*}$zopt {*}$zs]
    }
    lappend lines ""

    # step 4
    lassign [yucla::matching::window $z0 -10] w10low w10high
    lassign [dict get $context window] wlow whigh
    lappend lines "== Step 4: S11 window" \
        "With Z0 = [format %g $z0] ohm a real Zin keeps |S11| below -10 dB from [f3 $w10low] to [f3 $w10high] ohm, and below [format %g [dict get $design s11_max_db]] dB from [f3 $wlow] to [f3 $whigh] ohm." ""

    # step 5
    set tanks [dict get $best tanks]
    set ideal [dict get $tanks ideal]
    lappend lines "== Step 5: crossings" \
        "Series tank: the stage's reactance over the band fits [format %.2f [expr {[dict get $tanks ceff] * 1e15}]] fF with [format %.2f [expr {[dict get $tanks leff] * 1e12}]] pH, so L2 = [format %.1f [expr {[dict get $tanks l2] * 1e12}]] pH and Z2 = [format %.2f [dict get $tanks z2]] ohm." \
        "Shunt tank: Z1 = [format %.2f [dict get $tanks z1]] ohm gives the least worst |Gamma| of the ideal tanks on the stage, [format %.4f [dict get $tanks gamma]]." \
        "Ideal network: fL [format %.3f [expr {[dict get $ideal fl] / 1e9}]] GHz at [format %.2f [dict get $ideal rl]] ohm, fC [format %.3f [expr {[dict get $ideal fc] / 1e9}]] GHz at [format %.2f [dict get $ideal rc]] ohm, fH [format %.3f [expr {[dict get $ideal fh] / 1e9}]] GHz at [format %.2f [dict get $ideal rh]] ohm." \
        "Real network at tt, crossings of the LNA's Zin from [expr {int(ceil([dict get $design band_low_ghz] / 2.0))}] to [format %g [expr {2 * [dict get $design band_high_ghz]}]] GHz (1 GHz steps, placed by interpolation):"
    foreach crossing [real_crossings $context $sized 1] {
        lassign $crossing f r
        lappend lines [format "  %.3f GHz at %.2f ohm" [expr {$f / 1e9}] $r]
    }
    lappend lines ""

    # step 6
    set drain [expr {[dict get $model1 cmu] + [dict get $model_tt l4 c_ox] / 2.0}]
    lappend lines "== Step 6: load" \
        "L4 [format %.1f [dict get $sized l4_ph]] pH with RD [dict get $sized rd_ohm] ohm, COUT side [dict get $sized cout_side] um ([format %.1f [expr {[yucla::passive::mim [dict get $sized cout_side]] * 1e15}]] fF), RSH [dict get $sized rsh_ohm] ohm at RFOUT." \
        "The four values give the greatest least S21 over the band at tt with mu held at [format %g [dict get $design mu_min]] + 0.02 and the wiring estimates times [format %g [dict get $design wiring_factor]]." ""

    # step 7
    lappend lines "== Step 7: spirals and capacitors" "name l_ph w_um s_um d_um nr outer_um q_at_fc"
    foreach name {l1 l2 l3 l4} {
        set spiral [dict get $model_tt $name]
        lappend lines [format "%s %.2f %s %s %s %s %.2f %.2f" $name [expr {[dict get $spiral l_h] * 1e12}] \
            [dict get $sized ${name}_w] [dict get $sized ${name}_s] [dict get $sized ${name}_d] [dict get $sized ${name}_nr] \
            [dict get $spiral outer_um] [yucla::spiral::q $spiral [dict get $context fc]]]
    }
    lappend lines "The smallest drawable spiral is [format %.2f [expr {[dict get $context l3_least] * 1e12}]] pH, so L3 is legal, and halve_l3's second identical L3 in parallel gives [format %.2f [expr {[dict get $sized l3_ph] / 2.0}]] pH from two legal spirals." \
        "name side_um c_ff"
    foreach name {c1 cin cout} {
        lappend lines [format "%s %s %.2f" $name [dict get $sized ${name}_side] [expr {[yucla::passive::mim [dict get $sized ${name}_side]] * 1e15}]]
    }
    lappend lines [format "vb2_cap %g %.2f" [dict get $sized vb2_cap_w] [expr {[yucla::passive::mim [dict get $sized vb2_cap_w]] * 1e15}]] \
        [format "vb1_decouple %d x %s %.2f" [dict get $sized vb1_decouple_count] [dict get $sized vb1_decouple_side] \
            [expr {[dict get $sized vb1_decouple_count] * [yucla::passive::mim [dict get $sized vb1_decouple_side]] * 1e15}]] \
        [format "vcc_decouple %d x %s %.2f" [dict get $sized vcc_decouple_count] [dict get $sized vcc_decouple_side] \
            [expr {[dict get $sized vcc_decouple_count] * [yucla::passive::mim [dict get $sized vcc_decouple_side]] * 1e15}]] \
        "VB2 divider: [dict get $sized vb2_top_ohm] ohm over [dict get $sized vb2_bottom_ohm] ohm in rppd of [format %g [dict get $sized vb2_top_w]] um for [dict get $sized vb2_v] V, gated by an sg13_hv_nmos of [format %g [dict get $sized vb2_switch_w]] um in [dict get $sized vb2_switch_ng] fingers." \
        "RD and RSH: rppd of [format %g [dict get $sized rd_w]] um, [dict get $sized rd_l] and [dict get $sized rsh_l] um long." \
        "Fixed capacitance on RFIN: pad [dict get $sized pad_ff] fF, feed [dict get $sized feed_in_ff] fF, CIN plate [dict get $sized cin_plate_ff] fF, [dict get $sized rfin_fixed_ff] fF in all." \
        "Fixed capacitance on RFOUT: pad [dict get $sized pad_ff] fF, feed [dict get $sized feed_out_ff] fF, COUT plate [dict get $sized cout_plate_ff] fF, [dict get $sized rfout_fixed_ff] fF in all." ""

    # step 8
    set measured [dict get $result measured]
    set source [expr {$measured eq "" ? "the tables (quick model)" : "ngspice runs of Q1 and Q2 at their operating points"}]
    lappend lines "== Step 8: evaluation at the corners" \
        "Devices from $source. S11, S21 and NF from [format %g [dict get $design band_low_ghz]] to [format %g [dict get $design band_high_ghz]] GHz, the worse of the wiring estimates once and none, mu from [format %g [dict get $design mu_low_ghz]] to [format %g [dict get $design mu_high_ghz]] GHz with them times [format %g [dict get $design wiring_factor]]." \
        "corner s11_max_db s21_min_db nf_max_db mu_min icc_ma tj_q1_c tj_q2_c vce_q1_v vce_q2_v"
    set judged [dict get $result judged]
    set misses [dict get $judged misses]
    dict for {corner evaluation} [dict get $judged results] {
        set worst [dict get $evaluation worst]
        if {$measured ne ""} {
            set op [dict get $measured $corner op]
            set temp [dict get $context corners $corner temp]
            set icc [expr {[dict get $op icc] * 1e3}]
            set extra [format "%.3f %.1f %.1f %.3f %.3f" $icc [expr {$temp + [dict get $op trise1]}] [expr {$temp + [dict get $op trise2]}] [dict get $op vce1] [dict get $op vce2]]
            if {$icc > [dict get $design supply_max_ma]} {
                lappend misses [list icc $corner $icc 0 [dict get $design supply_max_ma]]
            }
            foreach transistor {1 2} {
                set tj [expr {$temp + [dict get $op trise$transistor]}]
                if {$tj > [dict get $design junction_max_c]} {
                    lappend misses [list tj$transistor $corner $tj 0 [dict get $design junction_max_c]]
                }
            }
        } else {
            set extra "- - - - -"
        }
        lappend lines [format "%s %.3f %.3f %.3f %.4f %s" $corner [lindex [dict get $worst s11] 0] [lindex [dict get $worst s21] 0] \
            [lindex [dict get $worst nf] 0] [lindex [dict get $worst mu] 0] $extra]
    }
    if {[llength $misses] == 0} {
        lappend lines "Every target is held at every corner."
    } else {
        foreach miss $misses {
            lassign $miss name corner value - target
            switch -- $name {
                icc { lappend lines [format "Supply target %g mA missed at %s: %.3f mA" $target $corner $value] }
                tj1 - tj2 { lappend lines [format "Junction temperature of Q%s above %g C at %s: %.1f C" [string index $name end] $target $corner $value] }
                default { lappend lines [describe_miss $miss] }
            }
        }
    }
    lappend lines "" "== Impedances at tt" "f_ghz zin_re zin_im zopt_re zopt_im zs_re zs_im" {*}$impedances "" \
        "== Benchmark" \
        [format "One sizing from the committed tables took %d ngspice runs and %.1f s." [dict get $result runs] [dict get $result seconds]]
    return "[join $lines \n]\n"
}

proc yucla::size::sized_text {sized command} {
    set lines [list "# Generated by $command" ""]
    set groups {
        "cascode pair and replica" {q1_nx q1_density q1_ic_ma q2_nx qr_nx ib1_ua}
        "VB2 divider, its switch and decoupling, in ohm, V and um" {vb2_v vb2_top_ohm vb2_top_w vb2_top_l vb2_bottom_ohm vb2_bottom_w vb2_bottom_l vb2_switch_w vb2_switch_ng vb2_cap_w vb2_cap_l}
        "spirals, in um and pH" {spiral_feed l1_w l1_s l1_d l1_nr l1_ph l2_w l2_s l2_d l2_nr l2_ph l3_w l3_s l3_d l3_nr l3_ph l4_w l4_s l4_d l4_nr l4_ph}
        "MIM sides, in um" {c1_side cin_side cout_side vb1_decouple_side vb1_decouple_count vcc_decouple_side vcc_decouple_count}
        "rppd resistors, in ohm and um" {rd_ohm rd_w rd_l rsh_ohm rsh_w rsh_l}
        "predicted fixed capacitance on the ports, in fF" {pad_ff feed_in_ff feed_out_ff cin_plate_ff cout_plate_ff rfin_fixed_ff rfout_fixed_ff}
        "wiring inductance estimates, in pH" {q2_base_loop_ph q1_emitter_ground_ph}
    }
    foreach {title keys} $groups {
        lappend lines "# $title"
        foreach key $keys {
            if {![dict exists $sized $key]} {
                continue
            }
            set value [dict get $sized $key]
            if {[string is double -strict $value] && ![string is integer -strict $value]} {
                set value [format %.6g $value]
            }
            lappend lines "set $key $value"
        }
        lappend lines ""
    }
    return "[join [lrange $lines 0 end-1] \n]\n"
}

proc yucla::size::write {result out report command} {
    yucla::kit::write_beside [list $out [sized_text [dict get $result sized] $command] $report [report $result $command]]
}
