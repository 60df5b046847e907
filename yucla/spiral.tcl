package require math::complexnumbers
package require cmdline

namespace eval yucla::spiral {
    variable pi [expr {acos(-1)}]
    variable mu0 [expr {4e-7 * acos(-1)}]
    variable eps0 8.8541878128e-12

    # modified Wheeler constants for an octagon
    variable k1 2.25
    variable k2 3.55

    # layer stack of the kit's typical ITF, in um and ohm per square
    variable oxide_er 4.1
    variable tm2_thickness 3.0
    variable tm2_sheet 0.011
    variable tm1_thickness 2.0
    variable tm1_sheet 0.018

    # TopMetal2 and TopMetal1 bottoms above the Metal1 top, and the TopMetal1 to TopMetal2 gap
    variable tm2_height 9.73
    variable tm1_height 4.93
    variable underpass_gap 2.8

    # TopVia2 arrays at each end of the underpass
    variable via_ohm 1.1
    variable via_size 0.9
    variable via_pitch 1.96
    variable via_enclosure 0.5

    # ladder fit points in Hz, and the drawing grid and width step in um
    variable fit_low 10e9
    variable fit_high 60e9
    variable fit_inductance 30e9
    variable grid 0.005
    variable width_step 0.5
}

proc yucla::spiral::positive {value name} {
    if {![string is double -strict $value] || $value <= 0} {
        error "yucla: spiral $name must be a positive number, not '$value'"
    }
    return [expr {double($value)}]
}

proc yucla::spiral::turns {value name} {
    if {![string is integer -strict $value] || $value < 1} {
        error "yucla: spiral $name must be a whole number of at least 1, not '$value'"
    }
    return [expr {int($value)}]
}

# Loop inductance of the two feed leads, side by side at a pitch of w + s with opposite currents
proc yucla::spiral::feed_inductance {w s feed} {
    variable pi
    variable mu0
    variable tm2_thickness
    if {$feed == 0} {
        return 0.0
    }
    set length [expr {$feed * 1e-6}]
    set perimeter [expr {($w + $tm2_thickness) * 1e-6}]
    set pitch [expr {($w + $s) * 1e-6}]
    set scale [expr {$mu0 / (2.0 * $pi)}]
    set self [expr {$scale * ($length * (log(2.0 * $length / $perimeter) + 0.5) + 0.2235 * $perimeter)}]
    set ratio [expr {$length / $pitch}]
    set mutual [expr {$scale * ($length * log($ratio + sqrt(1.0 + $ratio ** 2)) - sqrt($length ** 2 + $pitch ** 2) + $pitch)}]
    return [expr {2.0 * ($self - $mutual)}]
}

# Resistance of a bar with the current in a skin depth along its whole perimeter
proc yucla::spiral::bar {sheet thickness width length f} {
    variable pi
    variable mu0
    set resistivity [expr {$sheet * $thickness * 1e-6}]
    set area [expr {$width * $thickness * 1e-12}]
    if {$f > 0} {
        set depth [expr {sqrt($resistivity / ($pi * $f * $mu0)) * 1e6}]
        set core [expr {max($width - 2.0 * $depth, 0.0) * max($thickness - 2.0 * $depth, 0.0)}]
        set area [expr {($width * $thickness - $core) * 1e-12}]
    }
    return [expr {$resistivity * $length * 1e-6 / $area}]
}

# Series resistance of the trace, underpass and vias at f_hz (0 for DC)
proc yucla::spiral::skin {model f_hz} {
    variable tm2_sheet
    variable tm2_thickness
    variable tm1_sheet
    variable tm1_thickness
    set w [dict get $model w]
    set resistance [bar $tm2_sheet $tm2_thickness $w [dict get $model length_um] $f_hz]
    if {[dict get $model under_um] > 0} {
        set resistance [expr {$resistance + [bar $tm1_sheet $tm1_thickness $w [dict get $model under_um] $f_hz]}]
    }
    return [expr {$resistance + [dict get $model r_vias]}]
}

# Fringe of one edge of a line over a plane, per um and per unit permittivity
proc yucla::spiral::edge {thickness height} {
    return [expr {1.40 * ($thickness / $height) ** 0.222}]
}

proc yucla::spiral::model {w s d nr {cpara 1.0} {temp 27} {feed 0}} {
    variable pi
    variable mu0
    variable eps0
    variable k1
    variable k2
    variable oxide_er
    variable tm2_thickness
    variable tm1_thickness
    variable tm2_height
    variable tm1_height
    variable underpass_gap
    variable via_ohm
    variable via_size
    variable via_pitch
    variable via_enclosure
    variable fit_low
    variable fit_high
    variable fit_inductance

    set w [positive $w w]
    set s [positive $s s]
    set d [positive $d d]
    set nr [turns $nr nr]
    set cpara [positive $cpara cpara]

    # The ITF gives no temperature coefficient for TopMetal1 or TopMetal2, so temp is kept in the
    # model but does not move the resistance.
    if {![string is double -strict $temp]} {
        error "yucla: spiral temp must be a number in C, not '$temp'"
    }
    if {![string is double -strict $feed] || $feed < 0} {
        error "yucla: spiral feed must be a length of 0 um or more, not '$feed'"
    }

    # geometry
    set spread [expr {$nr * $w + ($nr - 1) * $s}]
    set outer [expr {$d + 2.0 * $spread}]
    set turns_length [expr {8.0 * (sqrt(2.0) - 1.0) * ($nr * ($d + $w) + $nr * ($nr - 1) * ($w + $s))}]
    set length [expr {$turns_length + 2.0 * $feed}]
    set under [expr {$nr > 1 ? $nr * ($w + $s) : 0.0}]

    # inductance
    set average [expr {($d + $spread) * 1e-6}]
    set fill [expr {$spread / ($d + $spread)}]
    set l_spiral [expr {$k1 * $mu0 * $nr ** 2 * $average / (1.0 + $k2 * $fill)}]
    set l_feed [feed_inductance $w $s $feed]
    set l_h [expr {$l_spiral + $l_feed}]

    # vias, one square array at each end of the underpass
    set r_vias 0.0
    if {$nr > 1} {
        set row [expr {max(1, int(floor(($w - 2.0 * $via_enclosure - $via_size) / $via_pitch + 1e-6)) + 1)}]
        set r_vias [expr {2.0 * $via_ohm / $row ** 2}]
    }

    # Capacitance to the shield. A line over a plane has C/l = eps (1.15 w/h + 2.80 (t/h)^0.222)
    # (Sakurai and Tamaru, Simple formulas for two- and three-dimensional capacitances, 1983), so
    # each edge adds eps 1.40 (t/h)^0.222. An edge that faces the next turn or the other feed across
    # the space s keeps only s / (s + h) of its fringe. The free edges of the turns, innermost and
    # outermost, add up to twice the mean turn length. The underpass counts as a lone line.
    set permittivity [expr {$eps0 * $oxide_er}]
    set keep [expr {$s / ($s + $tm2_height)}]
    set edges [expr {2.0 * $turns_length * (1.0 + $keep * ($nr - 1)) / $nr + 2.0 * $feed * (1.0 + $keep)}]
    set trace [expr {1.15 * $w / $tm2_height * $length + [edge $tm2_thickness $tm2_height] * $edges}]
    set underpass [expr {(1.15 * $w / $tm1_height + 2.0 * [edge $tm1_thickness $tm1_height]) * $under}]
    set c_ox [expr {$cpara * $permittivity * ($trace + $underpass) * 1e-6}]
    set c_under [expr {$cpara * $permittivity * ($nr - 1) * $w ** 2 / $underpass_gap * 1e-6}]

    set model [dict create w $w s $s d $d nr $nr feed_um $feed cpara $cpara temp $temp \
        outer_um $outer length_um $length under_um $under \
        l_spiral $l_spiral l_feed $l_feed l_h $l_h r_vias $r_vias c_ox $c_ox c_under $c_under]
    set r1 [skin $model 0]
    dict set model r_dc $r1

    # Skin ladder. Re of r2 || j w lx is r2 w^2 lx^2 / (r2^2 + w^2 lx^2), so 1 / (R - r1) is
    # 1 / r2 + (r2 / lx^2) / w^2, a straight line in 1 / w^2 through the two fit points.
    set low [expr {2.0 * $pi * $fit_low}]
    set high [expr {2.0 * $pi * $fit_high}]
    set excess_low [expr {[skin $model $fit_low] - $r1}]
    set excess_high [expr {[skin $model $fit_high] - $r1}]
    if {$excess_low <= 0 || $excess_high <= $excess_low} {
        error "yucla: no skin-effect ladder fits the spiral w [format %g $w] um (no rise of resistance from 10 to 60 GHz)"
    }
    set slope [expr {(1.0 / $excess_low - 1.0 / $excess_high) / (1.0 / $low ** 2 - 1.0 / $high ** 2)}]
    set intercept [expr {1.0 / $excess_low - $slope / $low ** 2}]
    if {$intercept <= 0} {
        error "yucla: no skin-effect ladder fits the spiral w [format %g $w] um (the resistance rises too steeply from 10 to 60 GHz)"
    }
    set r2 [expr {1.0 / $intercept}]
    set lx [expr {sqrt($r2 / $slope)}]
    set omega [expr {2.0 * $pi * $fit_inductance}]
    set ls [expr {$l_h - $lx * $r2 ** 2 / ($r2 ** 2 + ($omega * $lx) ** 2)}]
    if {$ls <= 0} {
        error "yucla: the skin-effect ladder of the spiral w [format %g $w] um leaves no series inductance"
    }
    dict set model r1 $r1
    dict set model r2 $r2
    dict set model lx $lx
    dict set model ls $ls
    return $model
}

# Series branch r1 + (r2 || j w lx) + j w ls
proc yucla::spiral::impedance {model f_hz} {
    variable pi
    set omega [expr {2.0 * $pi * $f_hz}]
    set r2 [math::complexnumbers::complex [dict get $model r2] 0.0]
    set lx [math::complexnumbers::complex 0.0 [expr {$omega * [dict get $model lx]}]]
    set ladder [math::complexnumbers::/ [math::complexnumbers::* $r2 $lx] [math::complexnumbers::+ $r2 $lx]]
    set rest [math::complexnumbers::complex [dict get $model r1] [expr {$omega * [dict get $model ls]}]]
    return [math::complexnumbers::+ $ladder $rest]
}

# Input impedance at LA of the whole pi model with LB and SUB grounded
proc yucla::spiral::input {model f_hz} {
    variable pi
    set omega [expr {2.0 * $pi * $f_hz}]
    set one [math::complexnumbers::complex 1.0 0.0]
    set shunt [math::complexnumbers::complex 0.0 [expr {$omega * ([dict get $model c_ox] / 2.0 + [dict get $model c_under])}]]
    set admittance [math::complexnumbers::+ $shunt [math::complexnumbers::/ $one [impedance $model $f_hz]]]
    return [math::complexnumbers::/ $one $admittance]
}

proc yucla::spiral::q {model f_hz} {
    lassign [input $model $f_hz] re im
    return [expr {$im / $re}]
}

# Limits of the search, checked and as numbers
proc yucla::spiral::limits {limits} {
    set checked {}
    foreach key {width_min width_max space_min outer_max turns_max feed} {
        if {![dict exists $limits $key]} {
            error "yucla: the spiral limits have no $key"
        }
        set value [dict get $limits $key]
        if {$key eq "turns_max"} {
            dict set checked $key [turns $value $key]
        } elseif {$key eq "feed"} {
            if {![string is double -strict $value] || $value < 0} {
                error "yucla: the spiral limit feed must be a length of 0 um or more, not '$value'"
            }
            dict set checked $key [expr {double($value)}]
        } else {
            dict set checked $key [positive $value $key]
        }
    }
    if {[dict get $checked width_max] < [dict get $checked width_min]} {
        error "yucla: the spiral limit width_max lies below width_min"
    }
    foreach key {cpara temp} default {1.0 27} {
        dict set checked $key [expr {[dict exists $limits $key] ? [dict get $limits $key] : $default}]
    }
    return $checked
}

# Least inner size of a one-turn octagon with both leads through one side, on the grid
proc yucla::spiral::least_inner {w s} {
    variable grid
    set bound [expr {(2.0 * $w + $s) * (1.0 + sqrt(2.0))}]
    return [list $bound [format %.3f [expr {ceil($bound / $grid - 1e-6) * $grid}]]]
}

proc yucla::spiral::smallest {limits} {
    set limits [limits $limits]
    set w [dict get $limits width_min]
    set s [dict get $limits space_min]
    set d [lindex [least_inner $w $s] 1]
    return [model $w $s $d 1 [dict get $limits cpara] [dict get $limits temp] [dict get $limits feed]]
}

# Candidate with the greatest q, the first one on a tie
proc yucla::spiral::best {candidates} {
    if {[llength $candidates] == 0} {
        error "yucla: no spiral candidate to choose from"
    }
    set chosen [lindex $candidates 0]
    foreach candidate [lrange $candidates 1 end] {
        if {[dict get $candidate q] > [dict get $chosen q]} {
            set chosen $candidate
        }
    }
    return $chosen
}

# Every drawable spiral of l_henry within the limits, each with its q at f_hz
proc yucla::spiral::candidates {l_henry limits f_hz} {
    variable k1
    variable k2
    variable mu0
    variable grid
    variable width_step

    set l_henry [positive $l_henry inductance]
    set f_hz [positive $f_hz frequency]
    set limits [limits $limits]
    dict with limits {}

    set least [smallest $limits]
    if {$l_henry < [dict get $least l_h]} {
        set message [format "yucla: %s pH lies below the smallest drawable spiral, %.1f pH (one turn, w %s um, s %s um, d %s um" \
            [format %.4g [expr {$l_henry * 1e12}]] [expr {[dict get $least l_h] * 1e12}] \
            [format %g $width_min] [format %g $space_min] [format %g [dict get $least d]]]
        if {$feed > 0} {
            append message ", feeds [format %g $feed] um"
        }
        error "$message)"
    }

    # Solve the modified Wheeler expression for the inner size. With x = d + spread it reads
    # k1 mu0 nr^2 x^2 = L (x + k2 spread), a quadratic with one positive root.
    set found {}
    set s $space_min
    for {set step 0} {$width_min + $step * $width_step <= $width_max + 1e-9} {incr step} {
        set w [expr {double([format %.3f [expr {$width_min + $step * $width_step}]])}]
        set target [expr {$l_henry - [feed_inductance $w $s $feed]}]
        if {$target <= 0} {
            continue
        }
        lassign [least_inner $w $s] bound bound_grid
        for {set nr 1} {$nr <= $turns_max} {incr nr} {
            set spread [expr {$nr * $w + ($nr - 1) * $s}]
            set a [expr {$k1 * $mu0 * $nr ** 2 * 1e-6}]
            set x [expr {($target + sqrt($target ** 2 + 4.0 * $a * $target * $k2 * $spread)) / (2.0 * $a)}]
            set d [expr {$x - $spread}]
            if {$d < $bound} {
                continue
            }

            # Rounding to the grid moves d by at most half a step, or by less than one step up to the
            # bound, which keeps L within 0.1 % of the request for any d above the bound.
            set d [format %.3f [expr {max(round($d / $grid) * $grid, $bound_grid)}]]
            set candidate [model $w $s $d $nr $cpara $temp $feed]
            if {[dict get $candidate outer_um] > $outer_max} {
                continue
            }
            dict set candidate q [q $candidate $f_hz]
            lappend found $candidate
        }
    }
    if {[llength $found] == 0} {
        error [format "yucla: no spiral of %s pH fits within outer_max %s um (w %s to %s um, 1 to %d turns)" \
            [format %.4g [expr {$l_henry * 1e12}]] [format %g $outer_max] \
            [format %g $width_min] [format %g $width_max] $turns_max]
    }
    return $found
}

proc yucla::spiral::choose {l_henry limits f_hz} {
    return [best [candidates $l_henry $limits $f_hz]]
}

# yucla spiral -l HENRY [-f HZ] [-design FILE]
proc yucla::spiral::main {arguments} {
    set options {
        {l.arg "" "inductance in H"}
        {f.arg "" "frequency of the Q in Hz (default the band centre)"}
        {design.arg designs/lna.tcl "design file"}
    }
    if {[catch {cmdline::getoptions arguments $options} parsed]} {
        puts stderr "yucla: [lindex [split $parsed \n] 0]"
        return 2
    }
    if {[llength $arguments] > 0} {
        puts stderr "yucla: spiral takes no argument '[lindex $arguments 0]'"
        return 2
    }
    set inductance [yucla::kit::real [dict get $parsed l]]
    if {$inductance eq "" || $inductance <= 0} {
        puts stderr "yucla: spiral wants -l with an inductance in H, not '[dict get $parsed l]'"
        return 2
    }
    set frequency ""
    if {[dict get $parsed f] ne ""} {
        set frequency [yucla::kit::real [dict get $parsed f]]
        if {$frequency eq "" || $frequency <= 0} {
            puts stderr "yucla: spiral wants -f with a frequency in Hz, not '[dict get $parsed f]'"
            return 2
        }
    }

    if {[catch {
        set design [yucla::design::read [dict get $parsed design]]
        set limits [yucla::design::spiral_limits $design [dict get $parsed design]]
        if {$frequency eq ""} {
            foreach name {band_low_ghz band_high_ghz} {
                if {![dict exists $design $name]} {
                    error "yucla: [dict get $parsed design] has no $name"
                }
            }
            set frequency [expr {sqrt([dict get $design band_low_ghz] * [dict get $design band_high_ghz]) * 1e9}]
        }
        set spiral [choose $inductance $limits $frequency]
    } message]} {
        puts stderr [lindex [split $message \n] 0]
        return 1
    }

    foreach {name key scale unit} {
        w w 1 um  s s 1 um  d d 1 um  nr nr 1 ""  feed feed_um 1 um  outer outer_um 1 um
        length length_um 1 um  underpass under_um 1 um
        l l_h 1e12 pH  r_dc r_dc 1 ohm  r1 r1 1 ohm  r2 r2 1 ohm  lx lx 1e12 pH  ls ls 1e12 pH
        c_ox c_ox 1e15 fF  c_under c_under 1e15 fF
    } {
        puts [string trimright "$name = [format %.5g [expr {[dict get $spiral $key] * $scale}]] $unit"]
    }
    puts "f = [format %.5g [expr {$frequency / 1e9}]] GHz"
    puts "q = [format %.4g [dict get $spiral q]]"
    return 0
}
