package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [pwd]
package require yucla

set scratch [file join [pwd] build tests drain]
file delete -force $scratch
file mkdir $scratch

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the drain bench with the cell replaced by fixed NGATE and NTAIL and a current into QR
proc drain {cases} {
    set bench [read_file benches/bias_drain.spice]
    set decks [dict create]
    dict for {name cell} $cases {
        set fake ".subckt mirror VDD12 EN IB1 GND\n$cell\nIOUT VDD12 IB1 771u\n.ends mirror"
        set deck [string map [list ".include ../netlist/mirror.spice" $fake] $bench]
        if {$deck eq $bench} {
            error "benches/bias_drain.spice includes no ../netlist/mirror.spice"
        }
        dict set decks $name $deck
    }
    set result [dict create]
    dict for {name text} [yucla::spice::run $decks ihp-sg13g2 $::scratch 2 120] {
        dict set result $name [yucla::spice::figures $text {drain_mv ngate_v ibias_ua}]
    }
    return $result
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test drain-signs {NTAIL 12.3 mV above NGATE reads +12.3 mV and 12.3 mV below reads -12.3 mV} -body {
    set figures [drain [dict create \
        above "VNGATE NGATE GND 0.45\nVNTAIL NTAIL GND 0.4623" \
        below "VNGATE NGATE GND 0.4623\nVNTAIL NTAIL GND 0.45"]]
    puts "drain-signs: $figures"
    list [near [dict get $figures above drain_mv] 12.3 1e-6] [near [dict get $figures below drain_mv] -12.3 1e-6] \
        [near [dict get $figures above ngate_v] 0.45 1e-9] [near [dict get $figures above ibias_ua] 771 1e-3]
} -result {1 1 1 1}

test drain-past-row {NTAIL 12.1 mV above NGATE reads 12.1 mV, just past the row's 12 mV} -body {
    set figures [drain [dict create past "VNGATE NGATE GND 0.45\nVNTAIL NTAIL GND 0.4621"]]
    near [dict get $figures past drain_mv] 12.1 1e-6
} -result 1

test drain-divider {NTAIL from a divider of 1k over 9k on VDD12 (120 mV) against NGATE from 2k over 18k reads 0 mV} -body {
    set figures [drain [dict create divider \
        "R1 VDD12 NTAIL 9k\nR2 NTAIL GND 1k\nR3 VDD12 NGATE 18k\nR4 NGATE GND 2k"]]
    near [dict get $figures divider drain_mv] 0 1e-6
} -result 1

# The row's bound: a ratio error of 0.4 % at the largest gds/Id of MNOUT1 over the corners, from
# an operating point of the schematic at each corner.
proc output_conductance {} {
    set corners {
        tt {mos_tt res_typ cap_typ hbt_typ 27 1.2}
        slow_hot {mos_ss res_wcs cap_wcs hbt_wcs 85 1.14}
        fast_cold {mos_ff res_bcs cap_bcs hbt_bcs -40 1.26}
    }
    set decks [dict create]
    foreach {corner setting} $corners {
        lassign $setting mos res cap hbt temperature supply
        set deck "* gds/Id of MNOUT1 at $corner\n.lib cornerMOSlv.lib $mos\n.lib cornerRES.lib $res\n"
        append deck ".lib cornerCAP.lib $cap\n.lib cornerHBT.lib $hbt\n.include [file normalize netlist/mirror.spice]\n"
        append deck ".temp $temperature\nVdd vdd12 0 $supply\nVen en 0 $supply\nXbias vdd12 en ib1 0 mirror\n"
        append deck "Vqr ib1 qr 0\nXQR qr qr 0 0 npn13G2 Nx=1 le=0.9u we=0.07u\n.control\nop\n"
        append deck "let gds_per_id = @n.xbias.xmnout1.nsg13_lv_nmos\[gds\] / @n.xbias.xmnout1.nsg13_lv_nmos\[ids\]\n"
        append deck "print gds_per_id\n.endc\n.end\n"
        dict set decks $corner $deck
    }
    set result [dict create]
    dict for {corner text} [yucla::spice::run $decks ihp-sg13g2 $::scratch 2 120] {
        dict set result $corner [dict get [yucla::spice::figures $text {gds_per_id}] gds_per_id]
    }
    return $result
}

test drain-bound {0.4 % of ratio error over the largest gds/Id of MNOUT1 allows at least the row's 12 mV} -body {
    set values [output_conductance]
    set largest [tcl::mathfunc::max {*}[dict values $values]]
    set bound [expr {0.004 / $largest * 1000}]
    puts "drain-bound: gds/Id $values per volt, bound [format %.1f $bound] mV"
    expr {$bound >= 12.0 && $bound < 13.0}
} -result 1

test drain-missing-net {a cell without NTAIL fails the run} -body {
    drain [dict create missing "VNGATE NGATE GND 0.45"]
} -returnCodes error -match glob -result {yucla: ngspice*}

cleanupTests
