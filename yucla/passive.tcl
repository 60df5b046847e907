namespace eval yucla::passive {
    variable epsilon0 8.8541878128e-18
    variable oxide 4.1
    # bottom and thickness in um, Metal1 to TopMetal2 (sg13g2_typ.itf)
    variable metals {
        1 {1.04 0.42} 2 {2.00 0.49} 3 {3.03 0.49} 4 {4.06 0.49} 5 {5.09 0.49} 6 {6.43 2.0} 7 {11.23 3.0}
    }
    variable mim_area 1.5e-15
    variable mim_perimeter 0.04e-15
    variable mim_series 0.055
    variable rppd_tc1 170e-6
    variable rppd_tc2 0.4e-6
    variable rppd_head 35.0
    variable rppd_head_tc1 -950e-6
}

# Capacitance of a plate of area a and perimeter p (um) at a height h over a ground plane, in F.
# The edge term is half of the Sakurai and Tamaru fringe of a line over a plane, for each edge.
proc yucla::passive::plate {area perimeter height thickness} {
    variable epsilon0
    variable oxide
    expr {$epsilon0 * $oxide * ($area / $height + $perimeter * 1.4 * pow($thickness / $height, 0.222))}
}

proc yucla::passive::metal {index} {
    variable metals
    if {![dict exists $metals $index]} {
        error "yucla: no metal $index in the layer stack (1 is Metal1, 7 is TopMetal2)"
    }
    dict get $metals $index
}

# Height of a metal over a lower one (0 is the substrate)
proc yucla::passive::gap {upper lower} {
    lassign [metal $upper] bottom
    if {$lower == 0} {
        return $bottom
    }
    lassign [metal $lower] below thickness
    if {$below >= $bottom} {
        error "yucla: metal $lower does not lie below metal $upper"
    }
    expr {$bottom - $below - $thickness}
}

# A square TopMetal2 pad over its ground shield
proc yucla::passive::pad {side shield} {
    lassign [metal 7] - thickness
    plate [expr {$side * $side}] [expr {4.0 * $side}] [gap 7 $shield] $thickness
}

# A feed line of a metal over the substrate
proc yucla::passive::feed {metal_index width length} {
    lassign [metal $metal_index] - thickness
    plate [expr {$width * $length}] [expr {2.0 * ($width + $length)}] [gap $metal_index 0] $thickness
}

# The Metal5 bottom plate of a square MIM over the substrate
proc yucla::passive::mim_plate {side} {
    set margin 0.6
    set plate [expr {$side + 2.0 * $margin}]
    lassign [metal 5] - thickness
    plate [expr {$plate * $plate}] [expr {4.0 * $plate}] [gap 5 0] $thickness
}

# Capacitance of a square MIM of the given side (um), with the corner's area factor
proc yucla::passive::mim {side {carea 1.0}} {
    variable mim_area
    variable mim_perimeter
    expr {$mim_area * $carea * $side * $side + $mim_perimeter * 4.0 * $side}
}

# Side of the square MIM for a capacitance at typical, on a 0.01 um grid
proc yucla::passive::mim_side {capacitance limits} {
    variable mim_area
    variable mim_perimeter
    set a $mim_area
    set b [expr {4.0 * $mim_perimeter}]
    set side [expr {(-$b + sqrt($b * $b + 4.0 * $a * $capacitance)) / (2.0 * $a)}]
    set side [expr {round($side * 100.0) / 100.0}]
    lassign $limits low high
    if {$side < $low} {
        error "yucla: a MIM of [format %.1f [expr {$capacitance * 1e15}]] fF would be [format %.2f $side] um, below the least side of [format %g $low] um"
    }
    if {$side > $high} {
        error "yucla: a MIM of [format %.1f [expr {$capacitance * 1e15}]] fF would be [format %.2f $side] um, above the largest side of [format %g $high] um"
    }
    return $side
}

# Admittance of a MIM with its series resistance
proc yucla::passive::mim_admittance {capacitance f} {
    variable mim_series
    set reactance [expr {-1.0 / (2.0 * acos(-1.0) * $f * $capacitance)}]
    yucla::network::cinv [list $mim_series $reactance]
}

# An rppd resistor of width w and length l (um) at a corner. The kit's model widens the body by
# 0.012 um and adds 35 ohm um / w at each end, with its own temperature coefficient.
proc yucla::passive::rppd {w l passives} {
    variable rppd_tc1
    variable rppd_tc2
    variable rppd_head_tc1
    variable rppd_head
    set delta [expr {[dict get $passives temp] - 27.0}]
    set body [expr {[dict get $passives rsh_rppd] * $l / ($w + 0.012) * (1.0 + $rppd_tc1 * $delta + $rppd_tc2 * $delta * $delta)}]
    expr {$body + 2.0 * $rppd_head / $w * (1.0 + $rppd_head_tc1 * $delta)}
}

# Length of an rppd resistor of width w for a resistance at typical and 27 C, on a 0.01 um grid
proc yucla::passive::rppd_length {resistance w} {
    variable rppd_head
    set body [expr {$resistance - 2.0 * $rppd_head / $w}]
    if {$body <= 0} {
        error "yucla: [format %.1f $resistance] ohm is below the heads of an rppd of [format %g $w] um"
    }
    expr {round($body * ($w + 0.012) / 260.0 * 100.0) / 100.0}
}
