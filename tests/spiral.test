package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [pwd]
package require yucla

set root [pwd]
set scratch [file join $root build tests spiral]
file delete -force $scratch
file mkdir $scratch

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc close_to {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

proc pico {henry} {
    format %.2f [expr {$henry * 1e12}]
}

# the limits of designs/lna.tcl, with the feed set per test
proc limits {args} {
    dict merge {width_min 2.0 width_max 10 space_min 2.1 outer_max 150 turns_max 4 feed 0} $args
}

# second calculation: the kit PCell's lEstim

test lestim-inductor2 {L of the default inductor2 lies within 10 % of the PCell's lEstim of 33.303 pH} -body {
    set model [yucla::spiral::model 2 2.1 15.48 1]
    list [pico [dict get $model l_h]] [close_to [dict get $model l_h] 33.303e-12 0.10]
} -result {35.15 1}

test lestim-inductor3 {L of the default inductor3 lies within 10 % of the PCell's lEstim of 221.5 pH} -body {
    set model [yucla::spiral::model 2 2.1 25.84 2]
    list [pico [dict get $model l_h]] [close_to [dict get $model l_h] 221.5e-12 0.10]
} -result {215.28 1}

# the smallest drawable spiral

test smallest-by-hand {the smallest spiral is one turn with d = (2 w + s)(1 + sqrt 2) rounded up to the grid} -body {
    set model [yucla::spiral::smallest [limits]]
    set bound [expr {(2 * 2.0 + 2.1) * (1 + sqrt(2))}]
    list [dict get $model nr] [dict get $model d] [expr {[dict get $model d] >= $bound}] [pico [dict get $model l_h]]
} -result {1 14.73 1 33.21}

test smallest-23ph {23 pH is refused with the bound in the message} -body {
    yucla::spiral::choose 23e-12 [limits] 30e9
} -returnCodes error -result {yucla: 23 pH lies below the smallest drawable spiral, 33.2 pH (one turn, w 2 um, s 2.1 um, d 14.73 um)}

test smallest-23ph-feeds {with feeds the bound includes them and says so} -body {
    yucla::spiral::choose 23e-12 [limits feed 6] 30e9
} -returnCodes error -result {yucla: 23 pH lies below the smallest drawable spiral, 35.4 pH (one turn, w 2 um, s 2.1 um, d 14.73 um, feeds 6 um)}

test smallest-just-above {a request 0.05 % above the bound is drawn as the smallest spiral} -body {
    set least [dict get [yucla::spiral::smallest [limits]] l_h]
    set spiral [yucla::spiral::choose [expr {$least * 1.0005}] [limits] 30e9]
    list [dict get $spiral nr] [dict get $spiral w] [expr {[dict get $spiral d] < 14.75}]
} -result {1 2.0 1}

test smallest-just-below {a request 0.05 % below the bound is refused} -body {
    set least [dict get [yucla::spiral::smallest [limits]] l_h]
    catch {yucla::spiral::choose [expr {$least * 0.9995}] [limits] 30e9} message
    string match "*lies below the smallest drawable spiral, 33.2 pH*" $message
} -result 1

# resistance and the ladder

test dc-one-turn {DC resistance of one turn is the sheet resistance times the mean octagon perimeter over w} -body {
    # mean perimeter of an octagon of flat-to-flat size D is 8 D tan(22.5 deg)
    set hand [expr {0.011 * 8 * tan(acos(-1) / 8) * (15.48 + 2) / 2}]
    set model [yucla::spiral::model 2 2.1 15.48 1]
    list [format %.4f $hand] [close_to [dict get $model r_dc] $hand 0.01]
} -result {0.3186 1}

test dc-two-turns {DC resistance of two turns adds the feeds, the TopMetal1 underpass and two 1.1 ohm vias} -body {
    set perimeter [expr {8 * tan(acos(-1) / 8)}]
    set topmetal2 [expr {$perimeter * ((25.84 + 2) + (25.84 + 2 + 2 * 4.1)) + 2 * 10}]
    set hand [expr {0.011 * $topmetal2 / 2 + 0.018 * 2 * 4.1 / 2 + 2 * 1.1}]
    set model [yucla::spiral::model 2 2.1 25.84 2 1.0 27 10]
    list [format %.3f $hand] [close_to [dict get $model r_dc] $hand 0.01]
} -result {3.548 1}

test ladder-fit {the ladder's resistance is the skin resistance at 10 and 60 GHz and its L at 30 GHz is l_h} -body {
    set results {}
    foreach geometry {{2 2.1 14.73 1 1.0 27 0} {2 2.1 25.84 2 1.0 27 6} {6 2.1 50 3 1.0 27 6} {10 2.1 95 1 1.0 27 6}} {
        set model [yucla::spiral::model {*}$geometry]
        set low [lindex [yucla::spiral::impedance $model 10e9] 0]
        set high [lindex [yucla::spiral::impedance $model 60e9] 0]
        set reactance [lindex [yucla::spiral::impedance $model 30e9] 1]
        lappend results [close_to $low [yucla::spiral::skin $model 10e9] 1e-9] \
            [close_to $high [yucla::spiral::skin $model 60e9] 1e-9] \
            [close_to [expr {$reactance / (2 * acos(-1) * 30e9)}] [dict get $model l_h] 1e-9]
    }
    return $results
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test ladder-midband {between the fit points the ladder stays within 15 % of the skin resistance} -body {
    set errors {}
    foreach geometry {{2 2.1 14.73 1 1.0 27 0} {2 2.1 25.84 2 1.0 27 6} {6 2.1 50 3 1.0 27 6} {10 2.1 95 1 1.0 27 6}} {
        set model [yucla::spiral::model {*}$geometry]
        foreach f {20e9 30e9 40e9} {
            set ladder [lindex [yucla::spiral::impedance $model $f] 0]
            lappend errors [expr {abs($ladder / [yucla::spiral::skin $model $f] - 1)}]
        }
    }
    expr {[tcl::mathfunc::max {*}$errors] < 0.15}
} -result 1

# capacitance

test cap-corner {c_ox and c_under at cpara 1.1 are 1.1 times those at 1.0} -body {
    set typical [yucla::spiral::model 4 2.1 40 3 1.0]
    set worst [yucla::spiral::model 4 2.1 40 3 1.1]
    list [close_to [dict get $worst c_ox] [expr {1.1 * [dict get $typical c_ox]}] 1e-12] \
        [close_to [dict get $worst c_under] [expr {1.1 * [dict get $typical c_under]}] 1e-12] \
        [expr {[dict get $typical c_under] > 0}]
} -result {1 1 1}

# One turn without feeds has only free edges and no underpass, so its c_ox per um is that of a lone line.
test cox-line {c_ox per um of a 2 um and a 10 um TopMetal2 line is eps (1.15 w/h + 2.80 (t/h)^0.222) by hand} -body {
    set results {}
    foreach w {2 10} {
        set hand [expr {8.8541878128e-12 * 4.1 * (1.15 * $w / 9.73 + 2.80 * (3.0 / 9.73) ** 0.222) * 1e12}]
        set model [yucla::spiral::model $w 2.1 100 1]
        set per_um [expr {[dict get $model c_ox] / [dict get $model length_um] * 1e18}]
        lappend results [format %.2f $hand] [close_to $per_um $hand 0.01]
    }
    return $results
} -result {86.86 1 121.19 1}

# Second calculation of c_ox + c_under: KLayout-PEX on copies of the drawn spirals without their IND
# box, pins and texts, where it takes the spiral as wiring (tests/fixtures/spiral_no_ind). LA and LB
# are then one net, LA,LB, whose capacitance to GND and the substrate includes the 1.2 to 1.4 fF of
# the leads outside the IND box.
set no_ind_spirals {
    spiral_l1 {8.5 2.1 47.835 2}
    spiral_l2 {7.5 2.1 42.655 2}
    spiral_l3 {2 2.1 18.04 1}
    spiral_l4 {10 2.1 110.95 1}
}

proc no_ind_capacitance {cell} {
    set path tests/fixtures/spiral_no_ind/${cell}_k25d_pex_netlist.csv
    set total 0.0
    set rows 0
    foreach line [lrange [split [string trim [read_file $path]] \n] 1 end] {
        lassign [split $line \;] name first second value
        if {![string is double -strict $value]} {
            error "$path: garbled row '$line'"
        }
        if {($first eq "LA,LB") != ($second eq "LA,LB")} {
            set total [expr {$total + $value}]
            incr rows
        }
    }
    if {$rows == 0} {
        error "$path: no capacitance of the net LA,LB"
    }
    return $total
}

test cap-no-ind {c_ox + c_under at cpara 1.0 lies within 10 % of KLayout-PEX's capacitance of the spiral drawn without its IND box} -body {
    set results {}
    dict for {cell geometry} $no_ind_spirals {
        set model [yucla::spiral::model {*}$geometry 1.0 27 6]
        set modelled [expr {([dict get $model c_ox] + [dict get $model c_under]) * 1e15}]
        set extracted [no_ind_capacitance $cell]
        lappend results $cell [format %.1f $modelled] [format %.1f $extracted] [close_to $modelled $extracted 0.10]
    }
    return $results
} -result {spiral_l1 41.8 44.4 1 spiral_l2 35.5 37.9 1 spiral_l3 6.4 6.2 1 spiral_l4 49.6 50.7 1}

test cap-no-ind-current {the fixture's spirals are those of the committed netlists, with 6 um feeds} -body {
    set results {}
    dict for {cell geometry} $no_ind_spirals {
        lassign $geometry w s d nr
        set expected " LA LB GND inductor2 w=${w}u s=${s}u d=${d}u nr_r=$nr feed=6u"
        lappend results [expr {[string first $expected [read_file netlist/$cell.spice]] >= 0}]
    }
    return $results
} -result {1 1 1 1}

# The constants of yucla::spiral against the kit's typical ITF. A conductor sits on the dielectric
# listed below it, so its bottom is the sum of the dielectrics under it.
test stack-from-itf {the layer stack of the model is the kit's ITF, which gives no temperature coefficient} -body {
    set text [read_file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech parasitics itf sg13g2_typ.itf]]
    set height 0.0
    foreach line [lreverse [split $text \n]] {
        if {[regexp {^DIELECTRIC\s+\S+\s+\{\s*THICKNESS=([0-9.]+)} $line -> thickness]} {
            set height [expr {$height + $thickness}]
        } elseif {[regexp {^CONDUCTOR\s+(\S+)\s+\{\s*THICKNESS=([0-9.]+).*RPSQ=([0-9.]+)} $line -> name thickness sheet]} {
            dict set bottom $name $height
            dict set layer $name [list $thickness $sheet]
        }
    }
    set metal1_top [expr {[dict get $bottom Metal1] + [lindex [dict get $layer Metal1] 0]}]
    set topmetal1_top [expr {[dict get $bottom TopMetal1] + [lindex [dict get $layer TopMetal1] 0]}]
    list [close_to $yucla::spiral::tm2_height [expr {[dict get $bottom TopMetal2] - $metal1_top}] 1e-9] \
        [close_to $yucla::spiral::tm1_height [expr {[dict get $bottom TopMetal1] - $metal1_top}] 1e-9] \
        [close_to $yucla::spiral::underpass_gap [expr {[dict get $bottom TopMetal2] - $topmetal1_top}] 1e-9] \
        [expr {[dict get $layer TopMetal2] eq [list $yucla::spiral::tm2_thickness $yucla::spiral::tm2_sheet]}] \
        [expr {[dict get $layer TopMetal1] eq [list $yucla::spiral::tm1_thickness $yucla::spiral::tm1_sheet]}] \
        [regexp -line {^DIELECTRIC oxTopMetal1\s+\{THICKNESS=4.8\s+ER=4.1 \}} $text] \
        [regexp -nocase {CRT1|CRT2|TC1|TC2} $text]
} -result {1 1 1 1 1 1 0}

test temp-no-effect {without a coefficient in the ITF the resistance does not follow temp} -body {
    expr {[dict get [yucla::spiral::model 2 2.1 25.84 2 1.0 85] r_dc] == [dict get [yucla::spiral::model 2 2.1 25.84 2 1.0 27] r_dc]}
} -result 1

# models/inductor2.lib against yucla::spiral in ngspice

test spice-agreement {Y11 and Y21 of inductor2 in an .ac run agree with yucla::spiral within 1 % at 10, 30 and 60 GHz} -body {
    set template [read_file tests/cases/spiral/inductor2_ac.spice]
    set decks {}
    set models {}
    foreach {name corner cpara w s d nr feed} {
        typical cap_typ 1.0 3 2.1 30 2 12
        worst cap_wcs 1.1 2 2.1 14.73 1 0
    } {
        dict set decks $name [string map [list @CORNER@ $corner @LIBRARY@ [file join $::root models inductor2.lib] \
            @W@ $w @S@ $s @D@ $d @NR@ $nr @FEED@ $feed] $template]
        dict set models $name [yucla::spiral::model $w $s $d $nr $cpara 27 $feed]
    }
    set outputs [yucla::spice::run $decks ihp-sg13g2 [file join $::scratch ac] 2]
    set results {}
    dict for {name model} $models {
        foreach ghz {10 30 60} {
            set figures [yucla::spice::figures [dict get $outputs $name] [list y11r_$ghz y11i_$ghz y21r_$ghz y21i_$ghz]]
            set f [expr {$ghz * 1e9}]
            set omega [expr {2 * acos(-1) * $f}]
            set y11 [math::complexnumbers::/ {1.0 0.0} [yucla::spiral::input $model $f]]
            set series [math::complexnumbers::/ {1.0 0.0} [yucla::spiral::impedance $model $f]]
            set y21 [math::complexnumbers::- [math::complexnumbers::complex 0.0 [expr {-$omega * [dict get $model c_under]}]] $series]
            foreach expected [list $y11 $y21] simulated [list \
                    [list [dict get $figures y11r_$ghz] [dict get $figures y11i_$ghz]] \
                    [list [dict get $figures y21r_$ghz] [dict get $figures y21i_$ghz]]] {
                set error [math::complexnumbers::mod [math::complexnumbers::- $simulated $expected]]
                lappend results [expr {$error < 0.01 * [math::complexnumbers::mod $expected]}]
            }
        }
    }
    return $results
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

# choosing a spiral

test best-order {best finds the greatest q in either order} -body {
    set low [dict create name low q 12.0]
    set high [dict create name high q 15.0]
    list [dict get [yucla::spiral::best [list $low $high]] name] [dict get [yucla::spiral::best [list $high $low]] name]
} -result {high high}

test best-middle {best finds the greatest q between two lower ones} -body {
    dict get [yucla::spiral::best [list {name a q 9.0} {name b q 14.0} {name c q 11.0}]] name
} -result b

test best-empty {best of no candidate fails} -body {
    yucla::spiral::best {}
} -returnCodes error -result {yucla: no spiral candidate to choose from}

test choose-rounding {a chosen spiral lies on the 0.005 um grid with L within 0.1 % of the request} -body {
    set results {}
    foreach picohenry {40 75 120 251 352 600 1000} {
        set spiral [yucla::spiral::choose [expr {$picohenry * 1e-12}] [limits feed 6] 30e9]
        set steps [expr {[dict get $spiral d] / 0.005}]
        lappend results [expr {abs($steps - round($steps)) < 1e-6 && [close_to [dict get $spiral l_h] [expr {$picohenry * 1e-12}] 1e-3]}]
    }
    return $results
} -result {1 1 1 1 1 1 1}

test choose-best-q {choose returns the candidate with the greatest q, within outer_max} -body {
    set found [yucla::spiral::candidates 352e-12 [limits feed 6] 30e9]
    set spiral [yucla::spiral::choose 352e-12 [limits feed 6] 30e9]
    set greatest [tcl::mathfunc::max {*}[lmap candidate $found {dict get $candidate q}]]
    list [expr {[llength $found] > 1}] [expr {[dict get $spiral q] == $greatest}] [expr {[dict get $spiral outer_um] <= 150}]
} -result {1 1 1}

test choose-outer-just-small {outer_max just under the least outer size of any candidate fails naming outer_max} -body {
    set found [yucla::spiral::candidates 400e-12 [limits outer_max 1000 feed 6] 30e9]
    set least [tcl::mathfunc::min {*}[lmap candidate $found {dict get $candidate outer_um}]]
    set fits [dict get [yucla::spiral::choose 400e-12 [limits outer_max $least feed 6] 30e9] outer_um]
    catch {yucla::spiral::choose 400e-12 [limits outer_max [expr {$least - 0.01}] feed 6] 30e9} message
    list [expr {$fits == $least}] [string match "yucla: no spiral of 400 pH fits within outer_max * um*" $message]
} -result {1 1}

# garbled input

test garbled-width {a width that is no number fails} -body {
    yucla::spiral::model 2x 2.1 15.48 1
} -returnCodes error -result {yucla: spiral w must be a positive number, not '2x'}

test garbled-turns-zero {nr 0 fails} -body {
    yucla::spiral::model 2 2.1 15.48 0
} -returnCodes error -result {yucla: spiral nr must be a whole number of at least 1, not '0'}

test garbled-turns-fraction {nr 1.5 fails} -body {
    yucla::spiral::model 2 2.1 15.48 1.5
} -returnCodes error -result {yucla: spiral nr must be a whole number of at least 1, not '1.5'}

test garbled-feed {a negative feed fails} -body {
    yucla::spiral::model 2 2.1 15.48 1 1.0 27 -3
} -returnCodes error -result {yucla: spiral feed must be a length of 0 um or more, not '-3'}

test garbled-inductance {an inductance that is no number fails} -body {
    yucla::spiral::choose 40pH [limits] 30e9
} -returnCodes error -result {yucla: spiral inductance must be a positive number, not '40pH'}

test limits-missing {limits without outer_max fail} -body {
    yucla::spiral::choose 100e-12 [dict remove [limits] outer_max] 30e9
} -returnCodes error -result {yucla: the spiral limits have no outer_max}

test limits-garbled {limits with a garbled turns_max fail} -body {
    yucla::spiral::choose 100e-12 [limits turns_max four] 30e9
} -returnCodes error -result {yucla: spiral turns_max must be a whole number of at least 1, not 'four'}

# yucla spiral, with the design reader stood in by a fixed dict

proc with_design {design script} {
    namespace eval ::yucla::design {}
    set saved [expr {[info commands ::yucla::design::read] ne ""}]
    if {$saved} {
        rename ::yucla::design::read ::yucla::design::read_saved
    }
    proc ::yucla::design::read {path} [list return $design]
    set status [catch {uplevel 1 $script} result]
    rename ::yucla::design::read {}
    if {$saved} {
        rename ::yucla::design::read_saved ::yucla::design::read
    }
    return -code $status $result
}

set design {
    band_low_ghz 22 band_high_ghz 38 spiral_width_min_um 2.0 spiral_width_max_um 10 spiral_space_min_um 2.1
    spiral_outer_max_um 150 spiral_turns_max 4 spiral_feed_um 6
}

test main-prints {yucla spiral prints the geometry and the pi model at the band centre} -body {
    with_design $design {yucla::spiral::main {-l 352e-12}}
} -result 0 -match regexp -output {^w = [0-9.]+ um\ns = 2\.1 um\nd = [0-9.]+ um\nnr = [1-4]\n.*l = 352(\.\d+)? pH\n.*c_ox = [0-9.]+ fF\n.*f = 28\.914 GHz\nq = [0-9.]+\n$}

test main-below {yucla spiral of 23 pH prints the bound and returns 1} -body {
    with_design $design {yucla::spiral::main {-l 23e-12 -f 30e9}}
} -result 1 -errorOutput "yucla: 23 pH lies below the smallest drawable spiral, 35.4 pH (one turn, w 2 um, s 2.1 um, d 14.73 um, feeds 6 um)\n"

test main-design-incomplete {a design without the spiral limits returns 1} -body {
    with_design {band_low_ghz 22 band_high_ghz 38} {yucla::spiral::main {-l 100e-12}}
} -result 1 -errorOutput "yucla: designs/lna.tcl has no spiral_width_min_um\n"

test main-no-inductance {yucla spiral without -l returns 2} -body {
    yucla::spiral::main {}
} -result 2 -errorOutput "yucla: spiral wants -l with an inductance in H, not ''\n"

test main-garbled-frequency {yucla spiral with a garbled -f returns 2} -body {
    yucla::spiral::main {-l 100e-12 -f 30GHz}
} -result 2 -errorOutput "yucla: spiral wants -f with a frequency in Hz, not '30GHz'\n"

test main-unknown-option {yucla spiral with an unknown option returns 2} -body {
    yucla::spiral::main {-l 100e-12 -turns 3}
} -result 2 -match glob -errorOutput "yucla: *"

cleanupTests
