package require math::complexnumbers

namespace eval yucla::characterise {
    variable emitter_area 0.063
    variable counts {1 2 3 4 5 6 7 8 9 10}
    variable collector_voltages {1.0 1.2 1.5}
    variable base_start 0.66
    variable base_step 0.01
    variable base_points 35
    variable columns {
        nx vce_v vbe_v ic_ma ib_ua density_ma_um2 gm_ms cbe_ff cbc_ff rb_ohm
        ft_ghz ft_cap_ghz trise_k
        nfmin22_db rn22_ohm zopt22_re zopt22_im
        nfmin30_db rn30_ohm zopt30_re zopt30_im
        nfmin38_db rn38_ohm zopt38_re zopt38_im
    }
    variable printed {
        ic ib trise
        f_1 f_20 f_22 f_30 f_38
        y11_re_1 y11_im_1 y12_re_1 y12_im_1 y21_re_1 y21_im_1
        y11_re_20 y11_im_20 y21_re_20 y21_im_20
        z11_re_30 z12_re_30
        nfmin_22 rn_22 sopt_re_22 sopt_im_22
        nfmin_30 rn_30 sopt_re_30 sopt_im_30
        nfmin_38 rn_38 sopt_re_38 sopt_im_38
    }
}

proc yucla::characterise::base_voltages {} {
    variable base_start
    variable base_step
    variable base_points
    set voltages {}
    for {set i 0} {$i < $base_points} {incr i} {
        lappend voltages [format %.3f [expr {$base_start + $i * $base_step}]]
    }
    return $voltages
}

# One bias point: ideal bias tees feed the device, and the .sp ports see it through them.
# The sweep is 1 to 38 GHz in 1 GHz steps, so point k lies at k + 1 GHz.
proc yucla::characterise::deck {section temp nx vce vbe} {
    set lines [list "* npn13G2 Nx=$nx VCE=$vce VBE=$vbe" \
        ".lib cornerHBT.lib $section" \
        ".temp $temp" \
        "VB base_bias 0 dc $vbe" \
        "VC collector_bias 0 dc $vce" \
        "LB base_bias b 1" \
        "LC collector_bias c 1" \
        "CB port1 b 1" \
        "CC port2 c 1" \
        "V1 port1 0 dc 0 ac 1 portnum 1 z0 50" \
        "V2 port2 0 dc 0 ac 0 portnum 2 z0 50" \
        "XQ c b 0 0 t npn13G2_5t Nx=$nx" \
        ".control" \
        "op" \
        "let ic = -i(VC)" \
        "let ib = -i(VB)" \
        "let trise = v(t)" \
        "print ic ib trise" \
        "sp lin 38 1G 38G 1"]
    foreach f {1 20 22 30 38} {
        lappend lines "let f_$f = real(frequency\[[expr {$f - 1}]\])"
    }
    foreach {name vector f} {y11 Y_1_1 1 y12 Y_1_2 1 y21 Y_2_1 1 y11 Y_1_1 20 y21 Y_2_1 20} {
        set k [expr {$f - 1}]
        lappend lines "let ${name}_re_$f = real($vector\[$k\])" "let ${name}_im_$f = imag($vector\[$k\])"
    }
    lappend lines "let z11_re_30 = real(Z_1_1\[29\])" "let z12_re_30 = real(Z_1_2\[29\])"
    foreach f {22 30 38} {
        set k [expr {$f - 1}]
        lappend lines "let nfmin_$f = real(NFmin\[$k\])" "let rn_$f = real(Rn\[$k\])" \
            "let sopt_re_$f = real(SOpt\[$k\])" "let sopt_im_$f = imag(SOpt\[$k\])"
    }
    variable printed
    lappend lines "print [lrange $printed 3 end]" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Referred to a 290 K source, since ngspice puts the source at the circuit temperature
proc yucla::characterise::noise_figure_290 {nf_db temp} {
    set kelvin [expr {$temp + 273.15}]
    set factor [expr {1.0 + (pow(10.0, $nf_db / 10.0) - 1.0) * $kelvin / 290.0}]
    return [expr {10.0 * log10($factor)}]
}

proc yucla::characterise::impedance {sparameter} {
    set one [math::complexnumbers::complex 1.0 0.0]
    set ratio [math::complexnumbers::/ [math::complexnumbers::+ $one $sparameter] [math::complexnumbers::- $one $sparameter]]
    return [math::complexnumbers::* [math::complexnumbers::complex 50.0 0.0] $ratio]
}

# Table row from the raw figures of one point
proc yucla::characterise::derive {raw nx vce vbe temp} {
    variable emitter_area
    set pi [expr {acos(-1.0)}]
    dict with raw {}

    foreach f {1 20 22 30 38} {
        set value [set f_$f]
        if {abs($value - $f * 1e9) > 1.0} {
            error "yucla: the sweep point for $f GHz lies at $value Hz"
        }
    }
    if {$ic <= 0} {
        error "yucla: collector current $ic A at Nx=$nx VCE=$vce VBE=$vbe is not positive"
    }

    set omega [expr {2.0 * $pi * $f_1}]
    set gm $y21_re_1
    set cbe [expr {($y11_im_1 + $y12_im_1) / $omega}]
    set cbc [expr {-$y12_im_1 / $omega}]
    set h21 [math::complexnumbers::/ \
        [math::complexnumbers::complex $y21_re_20 $y21_im_20] \
        [math::complexnumbers::complex $y11_re_20 $y11_im_20]]
    set ft [expr {[math::complexnumbers::mod $h21] * $f_20}]
    set ft_cap [expr {$gm / (2.0 * $pi * ($cbe + $cbc))}]
    set kelvin [expr {$temp + 273.15}]

    set row [list $nx $vce $vbe [expr {$ic * 1e3}] [expr {$ib * 1e6}] \
        [expr {$ic * 1e3 / ($nx * $emitter_area)}] [expr {$gm * 1e3}] \
        [expr {$cbe * 1e15}] [expr {$cbc * 1e15}] \
        [expr {$z11_re_30 - $z12_re_30}] \
        [expr {$ft / 1e9}] [expr {$ft_cap / 1e9}] $trise]
    foreach f {22 30 38} {
        set zopt [impedance [math::complexnumbers::complex [set sopt_re_$f] [set sopt_im_$f]]]
        lappend row [noise_figure_290 [set nfmin_$f] $temp] \
            [expr {[set rn_$f] * $kelvin / 290.0}] \
            [math::complexnumbers::real $zopt] [math::complexnumbers::imag $zopt]
    }
    return $row
}

proc yucla::characterise::format_row {row} {
    set fields {}
    foreach value $row {
        lappend fields [format %.5g $value]
    }
    return [join $fields " "]
}

# Characterises npn13G2 at one corner and writes the table to out. Returns the number of ngspice runs.
proc yucla::characterise::run {args} {
    array set option {kit ihp-sg13g2 corner tt out "" limits signoff/lna.limits.toml jobs 2 folder build/yucla/characterise command ""}
    array set option $args
    variable counts
    variable collector_voltages
    variable columns
    variable printed

    yucla::kit::root $option(kit)
    set corner [yucla::kit::corner $option(limits) $option(corner)]
    set section [yucla::kit::hbt_section [dict get $corner hbt]]
    set temp [dict get $corner temp]
    if {$option(out) eq ""} {
        error "yucla: characterise needs a table to write"
    }

    set decks [dict create]
    foreach nx $counts {
        foreach vce $collector_voltages {
            foreach vbe [base_voltages] {
                dict set decks [list $nx $vce $vbe] [deck $section $temp $nx $vce $vbe]
            }
        }
    }

    set folder [file join $option(folder) $option(corner)]
    file delete -force $folder
    file mkdir $folder
    set outputs [yucla::spice::run $decks $option(kit) $folder $option(jobs)]

    set rows {}
    foreach point [dict keys $decks] {
        lassign $point nx vce vbe
        set text [dict get $outputs $point]
        if {[catch {yucla::spice::figures $text $printed} raw]} {
            error "$raw (Nx=$nx VCE=$vce VBE=$vbe)"
        }
        lappend rows [format_row [derive $raw $nx $vce $vbe $temp]]
    }

    # write beside the target and rename, so that a failure leaves nothing half-written
    set command $option(command)
    if {$command eq ""} {
        set command "bin/yucla characterise -corner $option(corner) -out $option(out)"
    }
    set partial $option(out).partial
    file mkdir [file dirname $option(out)]
    set channel [open $partial w]
    puts $channel "# Generated by $command"
    puts $channel "# npn13G2 at corner $option(corner): cornerHBT.lib $section at $temp C"
    puts $channel "# NFmin and Rn are referred to a 290 K source"
    puts $channel [join $columns " "]
    foreach row $rows {
        puts $channel $row
    }
    close $channel
    file rename -force $partial $option(out)
    return [dict size $decks]
}
