namespace eval yucla::device {
    namespace import ::yucla::network::cadd ::yucla::network::csub ::yucla::network::cmul \
        ::yucla::network::cdiv ::yucla::network::cinv ::yucla::network::cscale
    variable noise_frequencies {22 30 38}
}

# Intrinsic hybrid-pi of a table row. The table's gm and CBE are terminal figures, which the
# emitter resistance divides by 1 + gm RE, so both are scaled back up before RE is put in series.
proc yucla::device::hybrid {row re} {
    set gm [expr {[dict get $row gm_ms] * 1e-3}]
    set factor [expr {1.0 - $gm * $re}]
    if {$factor <= 0.05} {
        error "yucla: RE of $re ohm leaves no intrinsic gm for a terminal gm of [format %g [dict get $row gm_ms]] mS"
    }
    set intrinsic [expr {$gm / $factor}]
    dict create gm $intrinsic \
        cpi [expr {[dict get $row cbe_ff] * 1e-15 / $factor}] \
        cmu [expr {[dict get $row cbc_ff] * 1e-15}] \
        gpi [expr {$intrinsic * [dict get $row ib_ua] * 1e-3 / [dict get $row ic_ma]}] \
        rb [dict get $row rb_ohm] re $re \
        ic [expr {[dict get $row ic_ma] * 1e-3}]
}

# Elements of a hybrid-pi between the nodes B C E, with inner nodes named after the prefix
proc yucla::device::hybrid_elements {model f b c e prefix} {
    set pi2f [expr {2.0 * acos(-1.0) * $f}]
    set bi ${prefix}_b
    set ei ${prefix}_e
    set y [list [list [list [dict get $model gpi] [expr {$pi2f * [dict get $model cpi]}]] {0.0 0.0}] \
        [list [list [dict get $model gm] 0.0] {0.0 0.0}]]
    set zero [list {{0.0 0.0} {0.0 0.0}} {{0.0 0.0} {0.0 0.0}}]
    list [list branch $b $bi [yucla::network::conductance [dict get $model rb]]] \
        [list device $bi $c $ei $y $zero] \
        [list branch $bi $c [list 0.0 [expr {$pi2f * [dict get $model cmu]}]]] \
        [list branch $ei $e [yucla::network::conductance [dict get $model re]]]
}

# Common-emitter admittance matrix of a hybrid-pi
proc yucla::device::hybrid_y {model f} {
    set z [yucla::network::port_impedance [hybrid_elements $model $f b c 0 q] {b c}]
    yucla::network::m2inverse $z
}

# Noise parameters of a table row at f, quadratic through the three characterised frequencies.
# The table refers them to a 290 K source, so they are used with 290 K.
proc yucla::device::table_noise {row f} {
    variable noise_frequencies
    set ghz [expr {$f / 1e9}]
    set low [lindex $noise_frequencies 0]
    set high [lindex $noise_frequencies end]
    if {$ghz < $low - 1e-9 || $ghz > $high + 1e-9} {
        error "yucla: [format %.4g $ghz] GHz lies outside the table's noise frequencies, $low to $high GHz"
    }
    set result {}
    foreach {name column} {nf nfmin rn rn zr zopt zi zopt} {
        set points {}
        foreach fk $noise_frequencies {
            switch -- $name {
                nf { lappend points [dict get $row nfmin${fk}_db] }
                rn { lappend points [dict get $row rn${fk}_ohm] }
                zr { lappend points [dict get $row zopt${fk}_re] }
                zi { lappend points [dict get $row zopt${fk}_im] }
            }
        }
        dict set result $name [lagrange $noise_frequencies $points $ghz]
    }
    set yopt [cinv [list [dict get $result zr] [dict get $result zi]]]
    dict create fmin [expr {pow(10.0, [dict get $result nf] / 10.0)}] rn [dict get $result rn] yopt $yopt kelvin 290.0
}

proc yucla::device::lagrange {xs ys x} {
    set sum 0.0
    foreach xi $xs yi $ys {
        set term $yi
        foreach xj $xs {
            if {$xj != $xi} {
                set term [expr {$term * ($x - $xj) / double($xi - $xj)}]
            }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# Noise current correlation (common emitter) of a device from its noise parameters and Y
proc yucla::device::correlation {noise y} {
    set ca [yucla::network::chain_noise [dict get $noise fmin] [dict get $noise rn] [dict get $noise yopt] [dict get $noise kelvin]]
    yucla::network::chain_to_admittance $ca $y
}

# Measured device data: Y and noise parameters on a frequency grid, from the print tables of a deck
proc yucla::device::from_vectors {vectors kelvin} {
    set points {}
    set count [llength [dict get $vectors frequency]]
    for {set i 0} {$i < $count} {incr i} {
        set y {}
        foreach r {1 2} {
            set row {}
            foreach c {1 2} {
                lappend row [list [lindex [dict get $vectors y${r}${c}r] $i] [lindex [dict get $vectors y${r}${c}i] $i]]
            }
            lappend y $row
        }
        set sopt [list [lindex [dict get $vectors soptr] $i] [lindex [dict get $vectors sopti] $i]]
        set zopt [cscale [cdiv [cadd {1.0 0.0} $sopt] [csub {1.0 0.0} $sopt]] 50.0]
        set noise [dict create fmin [expr {pow(10.0, [lindex [dict get $vectors nfmin] $i] / 10.0)}] \
            rn [lindex [dict get $vectors rn] $i] yopt [cinv $zopt] kelvin $kelvin]
        lappend points [list [lindex [dict get $vectors frequency] $i] $y $noise]
    }
    return $points
}

# Y and noise correlation of measured data at f, which must lie on the grid
proc yucla::device::measured {points f {noisy 1}} {
    foreach point $points {
        lassign $point fk y noise
        if {abs($fk - $f) <= 1e-6 * $f} {
            if {$noisy} {
                return [list $y [correlation $noise $y]]
            }
            return [list $y [list {{0.0 0.0} {0.0 0.0}} {{0.0 0.0} {0.0 0.0}}]]
        }
    }
    error "yucla: the device data holds no point at [format %.6g [expr {$f / 1e9}]] GHz"
}
