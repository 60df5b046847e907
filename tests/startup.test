package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [pwd]
package require yucla

set scratch [file join [pwd] build tests startup]
file delete -force $scratch
file mkdir $scratch

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The start-up bench's own .ic lines and control block on a circuit of known start-up. The fake
# cell holds every node that the bench forces or probes, and a load resistor in place of QR and
# its decoupling keeps the current into the load equal to the current that the cell gives.
proc startup {cases} {
    set bench [read_file benches/bias_startup.spice]
    if {![regexp {\n(\.ic [^\n]*(?:\n\+[^\n]*)*)\n} $bench -> forcing]} {
        error "benches/bias_startup.spice has no .ic line"
    }
    if {![regexp {\n(\.control\n.*?\n\.endc)\n} $bench -> control]} {
        error "benches/bias_startup.spice has no control block"
    }
    set decks [dict create]
    dict for {name cell} $cases {
        set deck "* start-up case $name\n.subckt mirror VDD12 EN IB1 GND\n$cell\n"
        foreach net {VREF REFD PGATE NGATE NTAIL OGATE KICK} {
            if {![regexp "\\m$net\\M" $cell]} {
                append deck "R$net $net GND 1k\n"
            }
        }
        append deck ".ends mirror\n.param vdd=1.2\nVdd vdd12 0 {vdd}\nVen en 0 {vdd}\nXbias vdd12 en ib1 0 mirror\nVqr ib1 qr 0\nRload qr 0 100\n"
        append deck "$forcing\n$control\n.end\n"
        dict set decks $name $deck
    }
    set result [dict create]
    dict for {name text} [yucla::spice::run $decks ihp-sg13g2 $::scratch 2 300] {
        dict set result $name [yucla::spice::figures $text {startup_pct start_us ifinal_ua}]
    }
    return $result
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A current of 1 mA/V times V(CASC) into IB1, with CASC charged from VDD12 through R and 1 pF.
# The bench forces CASC to 0 V, so the current rises as 1 - exp(-t / RC) and reaches half its
# final value at RC ln 2.
proc charged {resistance} {
    return "RCASC VDD12 CASC $resistance\nCCASC CASC GND 1p\nGOUT VDD12 IB1 CASC GND 1m"
}

test startup-rc {with RC = 100 ns the current is at 1 - 1/e = 63.2 % after 100 ns and at half after 69.3 ns, which shows that CASC was held at 0 V} -body {
    set figures [dict get [startup [dict create rc [charged 100k]]] rc]
    puts "startup-rc: $figures"
    list [near [dict get $figures startup_pct] 63.21 0.3] [near [dict get $figures start_us] 0.0693 0.011] \
        [near [dict get $figures ifinal_ua] 1200 0.5]
} -result {1 1 1}

test startup-below-row {with RC = 34.48 ns the current is at 1 - exp(-2.9) = 94.5 % after 100 ns, under the row's 95 %} -body {
    set figures [dict get [startup [dict create below [charged 34.48k]]] below]
    puts "startup-below-row: $figures"
    near [dict get $figures startup_pct] 94.5 0.2
} -result 1

test startup-never {a cell that gives no current reads 0 % and 20 us} -body {
    set figures [dict get [startup [dict create never "RCASC CASC GND 1k\nGOUT VDD12 IB1 CASC GND 1m"]] never]
    puts "startup-never: $figures"
    list [dict get $figures startup_pct] [dict get $figures start_us]
} -match regexp -result {^0(\.0+e\+0+)? 2(\.0+e\+0)?1?$}

test startup-late {a current that steps to 800 uA at 5 us reads 0 % at 100 ns and starts at 5 us} -body {
    set figures [dict get [startup [dict create late "IOUT VDD12 IB1 pwl(0 0 5u 0 5.001u 800u)"]] late]
    puts "startup-late: $figures"
    list [near [dict get $figures startup_pct] 0 0.01] [near [dict get $figures start_us] 5.0 0.011]
} -result {1 1}

test startup-first {a current that rises at 1 us, falls at 2 us and rises again at 3 us starts at 1 us} -body {
    set current "IOUT VDD12 IB1 pwl(0 0 1u 0 1.001u 800u 2u 800u 2.001u 0 3u 0 3.001u 800u)"
    set figures [dict get [startup [dict create first $current]] first]
    puts "startup-first: $figures"
    near [dict get $figures start_us] 1.0 0.011
} -result 1

test startup-missing-node {a cell without a node that the bench forces fails the run} -body {
    set cell "RCASC VDD12 CASC 100k\nCCASC CASC GND 1p\nGOUT VDD12 IB1 CASC GND 1m"
    set bench [read_file benches/bias_startup.spice]
    regexp {\n(\.control\n.*?\n\.endc)\n} $bench -> control
    set deck "* start-up case without KICK\n.subckt mirror VDD12 EN IB1 GND\n$cell\n.ends mirror\n"
    append deck "Vdd vdd12 0 1.2\nVen en 0 1.2\nXbias vdd12 en ib1 0 mirror\nVqr ib1 qr 0\nRload qr 0 100\n$control\n.end\n"
    yucla::spice::run [dict create missing $deck] ihp-sg13g2 $scratch 1 300
} -returnCodes error -match glob -result {yucla: ngspice*}

cleanupTests
