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

test drain-missing-net {a cell without NTAIL fails the run} -body {
    drain [dict create missing "VNGATE NGATE GND 0.45"]
} -returnCodes error -match glob -result {yucla: ngspice*}

cleanupTests
