namespace eval yucla::network {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    namespace export cadd csub cmul cdiv cconj cabs cscale cinv
}

# complex helpers on {re im} lists
proc yucla::network::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc yucla::network::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}
proc yucla::network::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc yucla::network::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "yucla: division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc yucla::network::cconj {a} {
    list [lindex $a 0] [expr {-[lindex $a 1]}]
}
proc yucla::network::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}
proc yucla::network::cscale {a k} {
    list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]
}
proc yucla::network::cinv {a} {
    cdiv {1.0 0.0} $a
}

# admittances of the lumped elements
proc yucla::network::inductor {l f {r 0.0}} {
    cinv [list $r [expr {2.0 * acos(-1.0) * $f * $l}]]
}
proc yucla::network::conductance {r} {
    list [expr {1.0 / $r}] 0.0
}

# 2 x 2 complex matrices as {{a b} {c d}}
proc yucla::network::m2mul {a b} {
    set result {}
    foreach i {0 1} {
        set row {}
        foreach j {0 1} {
            lappend row [cadd [cmul [lindex $a $i 0] [lindex $b 0 $j]] [cmul [lindex $a $i 1] [lindex $b 1 $j]]]
        }
        lappend result $row
    }
    return $result
}
proc yucla::network::m2adjoint {a} {
    list [list [cconj [lindex $a 0 0]] [cconj [lindex $a 1 0]]] [list [cconj [lindex $a 0 1]] [cconj [lindex $a 1 1]]]
}
proc yucla::network::m2inverse {a} {
    set det [csub [cmul [lindex $a 0 0] [lindex $a 1 1]] [cmul [lindex $a 0 1] [lindex $a 1 0]]]
    set inverse [cinv $det]
    list [list [cmul [lindex $a 1 1] $inverse] [cscale [cmul [lindex $a 0 1] $inverse] -1.0]] \
        [list [cscale [cmul [lindex $a 1 0] $inverse] -1.0] [cmul [lindex $a 0 0] $inverse]]
}
# T C T^H
proc yucla::network::congruence {t c} {
    m2mul [m2mul $t $c] [m2adjoint $t]
}

# Noise correlation of the chain form from noise parameters, one-sided, in V2/Hz, A2/Hz and VA/Hz
proc yucla::network::chain_noise {fmin rn yopt kelvin} {
    variable boltzmann
    set k4 [expr {4.0 * $boltzmann * $kelvin}]
    set c11 [list [expr {$k4 * $rn}] 0.0]
    set c12 [cscale [csub [list [expr {($fmin - 1.0) / 2.0}] 0.0] [cscale [cconj $yopt] $rn]] $k4]
    set c22 [list [expr {$k4 * $rn * ([lindex $yopt 0] ** 2 + [lindex $yopt 1] ** 2)}] 0.0]
    list [list $c11 $c12] [list [cconj $c12] $c22]
}

# Noise parameters back from a chain correlation: fmin (ratio), rn, yopt
proc yucla::network::noise_parameters {ca kelvin} {
    variable boltzmann
    set k4 [expr {4.0 * $boltzmann * $kelvin}]
    set c11 [lindex $ca 0 0 0]
    set c12 [lindex $ca 0 1]
    set c22 [lindex $ca 1 1 0]
    set bopt [expr {[lindex $c12 1] / $c11}]
    set square [expr {$c22 / $c11 - $bopt ** 2}]
    if {$square < 0} {
        error "yucla: noise correlation is not physical (Gopt squared $square)"
    }
    set gopt [expr {sqrt($square)}]
    set fmin [expr {1.0 + 2.0 * ([lindex $c12 0] + $c11 * $gopt) / $k4}]
    dict create fmin $fmin rn [expr {$c11 / $k4}] yopt [list $gopt $bopt]
}

# Changes of representation for the correlation matrices (Hillbrand and Russer)
proc yucla::network::chain_to_admittance {ca y} {
    set t [list [list [cscale [lindex $y 0 0] -1.0] {1.0 0.0}] [list [cscale [lindex $y 1 0] -1.0] {0.0 0.0}]]
    congruence $t $ca
}
proc yucla::network::admittance_to_chain {cy y} {
    set y21 [lindex $y 1 0]
    set t [list [list {0.0 0.0} [cscale [cinv $y21] -1.0]] [list {1.0 0.0} [cscale [cdiv [lindex $y 0 0] $y21] -1.0]]]
    congruence $t $cy
}
proc yucla::network::chain_to_impedance {ca z} {
    set t [list [list {1.0 0.0} [cscale [lindex $z 0 0] -1.0]] [list {0.0 0.0} [cscale [lindex $z 1 0] -1.0]]]
    congruence $t $ca
}
proc yucla::network::impedance_to_chain {cz z} {
    set z21 [lindex $z 1 0]
    set t [list [list {1.0 0.0} [cscale [cdiv [lindex $z 0 0] $z21] -1.0]] [list {0.0 0.0} [cscale [cinv $z21] -1.0]]]
    congruence $t $cz
}

# Edwards-Sinsky stability factor
proc yucla::network::mu {s} {
    lassign [lindex $s 0] s11 s12
    lassign [lindex $s 1] s21 s22
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set below [expr {[cabs [csub $s22 [cmul $delta [cconj $s11]]]] + [cabs [cmul $s12 $s21]]}]
    expr {(1.0 - [cabs $s11] ** 2) / $below}
}

proc yucla::network::db {ratio} {
    expr {20.0 * log10($ratio)}
}

# Solves A x = b for a complex square matrix held as rows of {re im}, with partial pivoting, for
# one or more right-hand sides. tcllib has no complex solver, and its real one is too slow for
# the sizing's sweeps.
proc yucla::network::solve {matrix vector} {
    lindex [solve_many $matrix [list $vector]] 0
}

proc yucla::network::solve_many {matrix vectors} {
    set n [llength $matrix]
    set count [llength $vectors]
    for {set i 0} {$i < $n} {incr i} {
        set row [lindex $matrix $i]
        for {set j 0} {$j < $n} {incr j} {
            lassign [lindex $row $j] ar($i,$j) ai($i,$j)
        }
        for {set v 0} {$v < $count} {incr v} {
            lassign [lindex $vectors $v $i] br($v,$i) bi($v,$i)
        }
    }
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        set largest -1.0
        for {set i $k} {$i < $n} {incr i} {
            set size [expr {abs($ar($i,$k)) + abs($ai($i,$k))}]
            if {$size > $largest} {
                set largest $size
                set pivot $i
            }
        }
        if {$largest == 0.0} {
            error "yucla: the network matrix is singular at row $k"
        }
        if {$pivot != $k} {
            for {set j $k} {$j < $n} {incr j} {
                set t $ar($k,$j); set ar($k,$j) $ar($pivot,$j); set ar($pivot,$j) $t
                set t $ai($k,$j); set ai($k,$j) $ai($pivot,$j); set ai($pivot,$j) $t
            }
            for {set v 0} {$v < $count} {incr v} {
                set t $br($v,$k); set br($v,$k) $br($v,$pivot); set br($v,$pivot) $t
                set t $bi($v,$k); set bi($v,$k) $bi($v,$pivot); set bi($v,$pivot) $t
            }
        }
        set pr $ar($k,$k)
        set pi $ai($k,$k)
        set d [expr {$pr * $pr + $pi * $pi}]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {$ar($i,$k) == 0.0 && $ai($i,$k) == 0.0} {
                continue
            }
            set fr [expr {($ar($i,$k) * $pr + $ai($i,$k) * $pi) / $d}]
            set fi [expr {($ai($i,$k) * $pr - $ar($i,$k) * $pi) / $d}]
            for {set j $k} {$j < $n} {incr j} {
                set ur $ar($k,$j)
                set ui $ai($k,$j)
                set ar($i,$j) [expr {$ar($i,$j) - $fr * $ur + $fi * $ui}]
                set ai($i,$j) [expr {$ai($i,$j) - $fr * $ui - $fi * $ur}]
            }
            for {set v 0} {$v < $count} {incr v} {
                set ur $br($v,$k)
                set ui $bi($v,$k)
                set br($v,$i) [expr {$br($v,$i) - $fr * $ur + $fi * $ui}]
                set bi($v,$i) [expr {$bi($v,$i) - $fr * $ui - $fi * $ur}]
            }
        }
    }
    set results {}
    for {set v 0} {$v < $count} {incr v} {
        for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
            set sr $br($v,$i)
            set si $bi($v,$i)
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                set sr [expr {$sr - $ar($i,$j) * $xr($j) + $ai($i,$j) * $xi($j)}]
                set si [expr {$si - $ar($i,$j) * $xi($j) - $ai($i,$j) * $xr($j)}]
            }
            set d [expr {$ar($i,$i) ** 2 + $ai($i,$i) ** 2}]
            set xr($i) [expr {($sr * $ar($i,$i) + $si * $ai($i,$i)) / $d}]
            set xi($i) [expr {($si * $ar($i,$i) - $sr * $ai($i,$i)) / $d}]
        }
        set result {}
        for {set i 0} {$i < $n} {incr i} {
            lappend result [list $xr($i) $xi($i)]
        }
        lappend results $result
    }
    return $results
}

# A circuit at one frequency is a list of elements over named nodes, ground being 0:
#   branch A B Y ?KELVIN?     admittance Y, with thermal noise when a temperature is given
#   device B C E Y CY         three-terminal device from its common-emitter Y and noise correlation CY
#   noise A B PSD             an independent noise current between A and B

proc yucla::network::nodes {elements} {
    set names {}
    foreach element $elements {
        set kind [lindex $element 0]
        switch -- $kind {
            branch - noise {
                set terminals [lrange $element 1 2]
            }
            device {
                set terminals [lrange $element 1 3]
            }
            default {
                error "yucla: unknown network element '$kind'"
            }
        }
        foreach node $terminals {
            if {$node ne "0" && $node ni $names} {
                lappend names $node
            }
        }
    }
    return $names
}

proc yucla::network::matrix {elements index n {transpose 0}} {
    set zero {0.0 0.0}
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            set m($i,$j) $zero
        }
    }
    foreach element $elements {
        switch -- [lindex $element 0] {
            branch {
                lassign $element - a b y
                foreach {p q value} [list $a $a $y $b $b $y $a $b [cscale $y -1.0] $b $a [cscale $y -1.0]] {
                    if {$p ne "0" && $q ne "0"} {
                        set i [dict get $index $p]
                        set j [dict get $index $q]
                        set m($i,$j) [cadd $m($i,$j) $value]
                    }
                }
            }
            device {
                lassign $element - nb nc ne y
                set y11 [lindex $y 0 0]
                set y12 [lindex $y 0 1]
                set y21 [lindex $y 1 0]
                set y22 [lindex $y 1 1]
                set y1e [cscale [cadd $y11 $y12] -1.0]
                set y2e [cscale [cadd $y21 $y22] -1.0]
                set ye1 [cscale [cadd $y11 $y21] -1.0]
                set ye2 [cscale [cadd $y12 $y22] -1.0]
                set yee [cadd [cadd $y11 $y12] [cadd $y21 $y22]]
                foreach {p q value} [list $nb $nb $y11 $nb $nc $y12 $nb $ne $y1e \
                                         $nc $nb $y21 $nc $nc $y22 $nc $ne $y2e \
                                         $ne $nb $ye1 $ne $nc $ye2 $ne $ne $yee] {
                    if {$p ne "0" && $q ne "0"} {
                        set i [dict get $index $p]
                        set j [dict get $index $q]
                        set m($i,$j) [cadd $m($i,$j) $value]
                    }
                }
            }
        }
    }
    set rows {}
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set j 0} {$j < $n} {incr j} {
            if {$transpose} {
                lappend row $m($j,$i)
            } else {
                lappend row $m($i,$j)
            }
        }
        lappend rows $row
    }
    return $rows
}

# Node numbers of a circuit, as a dict from node name to row
proc yucla::network::index {elements} {
    set index {}
    foreach name [nodes $elements] {
        dict set index $name [dict size $index]
    }
    return $index
}

# Node voltages for a unit current into each of the named ports
proc yucla::network::port_columns {y index ports} {
    set n [dict size $index]
    set excitations {}
    foreach port $ports {
        if {![dict exists $index $port]} {
            error "yucla: the circuit has no node $port"
        }
        set excitation [lrepeat $n {0.0 0.0}]
        lset excitation [dict get $index $port] {1.0 0.0}
        lappend excitations $excitation
    }
    solve_many $y $excitations
}

# Impedance matrix between the named ports, with every element of the circuit in place
proc yucla::network::port_impedance {elements ports} {
    set index [index $elements]
    set columns [port_columns [matrix $elements $index [dict size $index]] $index $ports]
    set z {}
    foreach row $ports {
        set line {}
        foreach column $columns {
            lappend line [lindex $column [dict get $index $row]]
        }
        lappend z $line
    }
    return $z
}

# Two-port figures of a circuit whose ports see z0: S and, with a source at kelvin_source, the noise factor
proc yucla::network::two_port {elements input output z0 {source_kelvin 290.0} {noisy 1}} {
    variable boltzmann
    set terminated [concat $elements [list [list branch $input 0 [conductance $z0]] [list branch $output 0 [conductance $z0]]]]
    set index [index $terminated]
    set n [dict size $index]
    set columns [port_columns [matrix $terminated $index $n] $index [list $input $output]]
    set ii [dict get $index $input]
    set io [dict get $index $output]
    set s {}
    foreach row [list $ii $io] p {0 1} {
        set line {}
        foreach column $columns q {0 1} {
            set value [cscale [lindex $column $row] [expr {2.0 / $z0}]]
            if {$p == $q} {
                set value [csub $value {1.0 0.0}]
            }
            lappend line $value
        }
        lappend s $line
    }

    if {!$noisy} {
        return [dict create s $s]
    }

    # noise: transfer from a current injected at each node to the output voltage
    set excitation [lrepeat $n {0.0 0.0}]
    lset excitation $io {1.0 0.0}
    set transfer [solve [matrix $terminated $index $n 1] $excitation]
    set at [list 0 {0.0 0.0}]
    set internal 0.0
    foreach element $elements {
        switch -- [lindex $element 0] {
            branch {
                lassign $element - a b y kelvin
                if {$kelvin eq ""} {
                    continue
                }
                set w [csub [node_transfer $transfer $index $a] [node_transfer $transfer $index $b]]
                set internal [expr {$internal + 4.0 * $boltzmann * $kelvin * [lindex $y 0] * ([lindex $w 0] ** 2 + [lindex $w 1] ** 2)}]
            }
            noise {
                lassign $element - a b psd
                set w [csub [node_transfer $transfer $index $a] [node_transfer $transfer $index $b]]
                set internal [expr {$internal + $psd * ([lindex $w 0] ** 2 + [lindex $w 1] ** 2)}]
            }
            device {
                lassign $element - nb nc ne y cy
                set te [node_transfer $transfer $index $ne]
                set w [list [csub [node_transfer $transfer $index $nb] $te] [csub [node_transfer $transfer $index $nc] $te]]
                set sum {0.0 0.0}
                foreach j {0 1} {
                    foreach k {0 1} {
                        set sum [cadd $sum [cmul [cmul [lindex $w $j] [lindex $cy $j $k]] [cconj [lindex $w $k]]]]
                    }
                }
                set internal [expr {$internal + [lindex $sum 0]}]
            }
        }
    }
    set source [expr {4.0 * $boltzmann * $source_kelvin / $z0 * ([cabs [lindex $transfer $ii]] ** 2)}]
    dict create s $s factor [expr {1.0 + $internal / $source}]
}

proc yucla::network::node_transfer {transfer index node} {
    if {$node eq "0"} {
        return {0.0 0.0}
    }
    lindex $transfer [dict get $index $node]
}
