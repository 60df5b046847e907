namespace eval yucla::agree {
    namespace import ::yucla::network::cadd ::yucla::network::csub ::yucla::network::cmul \
        ::yucla::network::cdiv ::yucla::network::cabs ::yucla::network::cscale
    variable gamma_tolerance 0.05
    variable nf_tolerance 0.3
    variable db_tolerance 0.01
    variable ratio_tolerance 0.001
    variable band {22 38}
    variable columns {f_ghz s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im nf_db mu}
}

# Yucla's prediction of one corner, as yucla netlist wrote it
proc yucla::agree::read_prediction {path} {
    variable columns
    set prediction [dict create path $path rows {}]
    set header 0
    foreach entry [yucla::kit::content_lines $path "yucla: there is no prediction $path"] {
        lassign $entry number text
        set fields [regexp -all -inline {\S+} $text]
        if {!$header} {
            if {[llength $fields] == 2 && [lindex $fields 0] in {corner ib1_ua rfin_ff rfout_ff}} {
                dict set prediction [lindex $fields 0] [lindex $fields 1]
                continue
            }
            if {$fields ne $columns} {
                error "yucla: $path:$number: '$text' is not the prediction's header"
            }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "yucla: $path:$number has [llength $fields] fields, not [llength $columns]"
        }
        foreach value $fields {
            if {![string is double -strict $value]} {
                error "yucla: $path:$number: '$value' is not a number"
            }
        }
        lassign $fields f s11r s11i s21r s21i s12r s12i s22r s22i nf mu
        dict set prediction rows [expr {int(round($f))}] [dict create \
            s [list [list [list $s11r $s11i] [list $s12r $s12i]] [list [list $s21r $s21i] [list $s22r $s22i]]] nf $nf mu $mu]
    }
    foreach key {corner ib1_ua rfin_ff rfout_ff} {
        if {![dict exists $prediction $key]} {
            error "yucla: the prediction $path gives no $key"
        }
    }
    if {[dict size [dict get $prediction rows]] == 0} {
        error "yucla: the prediction $path has no rows"
    }
    return $prediction
}

# Fills the {name} fields of a bench, every one of which must be given
proc yucla::agree::fill {template values} {
    set mapping {}
    dict for {key value} $values {
        lappend mapping "\{$key\}" $value
    }
    set text [string map $mapping $template]
    if {[regexp {\{([a-z0-9_]+)\}} $text -> name]} {
        error "yucla: the bench leaves \{$name\} unfilled"
    }
    return $text
}

proc yucla::agree::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "yucla: cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Values of the benches at one corner of the limits file
proc yucla::agree::bench_values {corner limits prediction root netlist s2p} {
    set process [dict get $limits process]
    dict create hbt [yucla::kit::hbt_section [dict get $limits hbt]] cap cap_[dict get $limits cap] \
        res res_[dict get $limits res] mos mos_$process temp [dict get $limits temp] \
        kelvin [expr {[dict get $limits temp] + 273.15}] vdd [dict get $limits vdd] \
        vdd12 [dict get $limits params vdd12] ib1 [dict get $prediction ib1_ua]u \
        rfin_f [dict get $prediction rfin_ff]f rfout_f [dict get $prediction rfout_ff]f root $root netlist $netlist s2p $s2p
}

proc yucla::agree::gamma {s} {
    lindex $s 0 0
}

# The .sp and .noise figures of one corner at every GHz of the band, with their differences to
# the prediction. NF of both runs is referred to a 290 K source.
proc yucla::agree::compare {prediction sp noise kelvin} {
    variable band
    lassign $band low high
    set points {}
    for {set f $low} {$f <= $high} {incr f} {
        foreach {source data} [list prediction [dict get $prediction rows] .sp $sp .noise $noise] {
            if {![dict exists $data $f]} {
                error "yucla: the $source figures hold no point at $f GHz"
            }
        }
        set predicted [dict get $prediction rows $f]
        set simulated [dict get $sp $f]
        set gamma_prediction [gamma [dict get $predicted s]]
        set gamma_sp [gamma [dict get $simulated s]]
        set nf_sp [yucla::characterise::noise_figure_290 [dict get $simulated nf] [expr {$kelvin - 273.15}]]
        set nf_noise [yucla::characterise::noise_figure_290 [dict get $noise $f] [expr {$kelvin - 273.15}]]
        lappend points [dict create f $f gamma_prediction $gamma_prediction gamma_sp $gamma_sp \
            nf_prediction [dict get $predicted nf] nf_sp $nf_sp nf_noise $nf_noise \
            gamma [cabs [csub $gamma_prediction $gamma_sp]] \
            nf_vs_sp [expr {abs([dict get $predicted nf] - $nf_sp)}] \
            nf_vs_noise [expr {abs([dict get $predicted nf] - $nf_noise)}]]
    }
    return $points
}

# The point with the greatest value of a key; the first of equal ones
proc yucla::agree::worst {points key} {
    if {[llength $points] == 0} {
        error "yucla: no points to search for the worst $key"
    }
    set held [lindex $points 0]
    foreach point [lrange $points 1 end] {
        if {[dict get $point $key] > [dict get $held $key]} {
            set held $point
        }
    }
    return $held
}

# ngspice's own S11, S21, Zin and mu at each point against what scikit-rf reads from the
# Touchstone file that the same run wrote
proc yucla::agree::compare_touchstone {sp lines} {
    set read {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            error "yucla: the Touchstone reader printed '$line' on line $number"
        }
        foreach value $fields {
            if {![string is double -strict $value]} {
                error "yucla: the Touchstone reader printed '$value', not a number"
            }
        }
        dict set read [expr {int(round([lindex $fields 0]))}] [lrange $fields 1 end]
    }
    if {[dict size $read] != [dict size $sp]} {
        error "yucla: the Touchstone file holds [dict size $read] points, and ngspice printed [dict size $sp]"
    }
    set points {}
    dict for {f simulated} $sp {
        if {![dict exists $read $f]} {
            error "yucla: the Touchstone file holds no point at $f GHz"
        }
        lassign [dict get $read $f] s11_db s21_db zin_re zin_im mu
        set s [dict get $simulated s]
        set zin [cscale [cdiv [cadd {1.0 0.0} [lindex $s 0 0]] [csub {1.0 0.0} [lindex $s 0 0]]] 50.0]
        lappend points [dict create f $f \
            s11_db [expr {abs($s11_db - [yucla::network::db [cabs [lindex $s 0 0]]])}] \
            s21_db [expr {abs($s21_db - [yucla::network::db [cabs [lindex $s 1 0]]])}] \
            zin [expr {[cabs [csub [list $zin_re $zin_im] $zin]] / [cabs $zin]}] \
            mu [expr {abs($mu - [yucla::network::mu $s])}]]
    }
    return $points
}

# S-parameters and NF of the .sp run, and NF of the .noise run, keyed by GHz
proc yucla::agree::sp_figures {text} {
    set vectors [yucla::spice::vectors $text {frequency s11r s11i s21r s21i s12r s12i s22r s22i nf}]
    set figures {}
    foreach f [dict get $vectors frequency] s11r [dict get $vectors s11r] s11i [dict get $vectors s11i] \
        s21r [dict get $vectors s21r] s21i [dict get $vectors s21i] s12r [dict get $vectors s12r] \
        s12i [dict get $vectors s12i] s22r [dict get $vectors s22r] s22i [dict get $vectors s22i] nf [dict get $vectors nf] {
        dict set figures [ghz $f] [dict create s [list [list [list $s11r $s11i] [list $s12r $s12i]] [list [list $s21r $s21i] [list $s22r $s22i]]] nf $nf]
    }
    return $figures
}

proc yucla::agree::noise_figures {text} {
    set vectors [yucla::spice::vectors $text {frequency nf}]
    set figures {}
    foreach f [dict get $vectors frequency] nf [dict get $vectors nf] {
        dict set figures [ghz $f] $nf
    }
    return $figures
}

# Whole GHz of a frequency in Hz, which must lie on the grid
proc yucla::agree::ghz {f} {
    set ghz [expr {round($f / 1e9)}]
    if {abs($f - $ghz * 1e9) > 1e3} {
        error "yucla: a point at $f Hz lies off the 1 GHz grid"
    }
    return $ghz
}

proc yucla::agree::tolerances {} {
    variable gamma_tolerance
    variable nf_tolerance
    variable db_tolerance
    variable ratio_tolerance
    dict create gamma $gamma_tolerance nf_vs_sp $nf_tolerance nf_vs_noise $nf_tolerance \
        s11_db $db_tolerance s21_db $db_tolerance zin $ratio_tolerance mu $ratio_tolerance
}

# Worst of each kind of difference at one corner, and the kinds past their tolerance
proc yucla::agree::judge {points touchstone} {
    set worst {}
    set failed {}
    dict for {key tolerance} [tolerances] {
        set pool [expr {$key in {gamma nf_vs_sp nf_vs_noise} ? $points : $touchstone}]
        set point [worst $pool $key]
        dict set worst $key [list [dict get $point $key] [dict get $point f]]
        if {[dict get $point $key] > $tolerance} {
            lappend failed $key
        }
    }
    dict create worst $worst failed $failed
}

proc yucla::agree::points_text {corner points} {
    set lines [list "# Generated by bin/yucla agree at corner $corner" \
        "f_ghz gamma_pred_re gamma_pred_im gamma_sp_re gamma_sp_im nf_pred_db nf_sp_db nf_noise_db"]
    foreach point $points {
        lappend lines [format "%d %.6f %.6f %.6f %.6f %.4f %.4f %.4f" [dict get $point f] {*}[dict get $point gamma_prediction] \
            {*}[dict get $point gamma_sp] [dict get $point nf_prediction] [dict get $point nf_sp] [dict get $point nf_noise]]
    }
    return "[join $lines \n]\n"
}

# Runs the agreement benches at each corner and holds them to Yucla's prediction. Returns the
# judged corners, in order.
proc yucla::agree::run {args} {
    set option [dict create limits signoff/lna.limits.toml predictions sized netlist netlist kit ihp-sg13g2 jobs 2 \
        folder build/agree python build/venv/bin/python reader yucla/touchstone.py corners {}]
    foreach {key value} $args {
        dict set option $key $value
    }
    set root [file normalize .]
    set netlist [file normalize [dict get $option netlist]]
    set folder [file normalize [dict get $option folder]]
    set corners [yucla::kit::corners [dict get $option limits]]
    set names [dict get $option corners]
    if {$names eq ""} {
        set names [dict keys $corners]
    }
    file delete -force $folder
    file mkdir $folder

    set decks {}
    set predictions {}
    foreach corner $names {
        if {![dict exists $corners $corner]} {
            error "yucla: unknown corner $corner (the corners are [join [dict keys $corners] {, }])"
        }
        set prediction [read_prediction [file join [dict get $option predictions] lna_core_$corner.prediction]]
        if {[dict get $prediction corner] ne $corner} {
            error "yucla: the prediction for $corner is of corner [dict get $prediction corner]"
        }
        dict set predictions $corner $prediction
        set values [bench_values $corner [dict get $corners $corner] $prediction $root $netlist [file join $folder $corner.s2p]]
        foreach bench {sp noise} {
            dict set decks [list $corner $bench] [fill [read_text benches/lna_agree_$bench.spice] $values]
        }
    }
    set outputs [yucla::spice::run $decks [dict get $option kit] [file join $folder runs] [dict get $option jobs]]

    set judged {}
    foreach corner $names {
        set kelvin [expr {[dict get $corners $corner temp] + 273.15}]
        set sp [sp_figures [dict get $outputs [list $corner sp]]]
        set noise [noise_figures [dict get $outputs [list $corner noise]]]
        set points [compare [dict get $predictions $corner] $sp $noise $kelvin]
        set s2p [file join $folder $corner.s2p]
        if {![file exists $s2p]} {
            error "yucla: the .sp run at $corner wrote no $s2p"
        }
        if {[catch {exec [dict get $option python] [dict get $option reader] $s2p 2>@1} text]} {
            error "yucla: the Touchstone reader failed on $s2p: [lindex [split $text \n] end]"
        }
        set touchstone [compare_touchstone $sp [split [string trim $text] \n]]
        set channel [open [file join $folder $corner.points] w]
        puts -nonewline $channel [points_text $corner $points]
        close $channel
        dict set judged $corner [judge $points $touchstone]
    }
    return $judged
}

proc yucla::agree::table {judged} {
    set lines [list [format "%-10s %-16s %-16s %-16s %-14s %-14s %-14s %-14s" corner \
        "gamma (GHz)" "NF .sp (GHz)" "NF .noise (GHz)" "S11 dB" "S21 dB" "Zin ratio" "mu"]]
    dict for {corner result} $judged {
        set line [format %-10s $corner]
        foreach key {gamma nf_vs_sp nf_vs_noise} {
            lassign [dict get $result worst $key] value f
            append line [format " %-16s" "[format %.4f $value] ($f)"]
        }
        foreach key {s11_db s21_db zin mu} {
            lassign [dict get $result worst $key] value f
            append line [format " %-14s" [format %.2e $value]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}
