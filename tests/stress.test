package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [pwd]
package require yucla

source benches/bias_stress.tcl

set scratch [file join [pwd] build tests stress]
file delete -force $scratch
file mkdir $scratch

# lv devices of the schematic by a reading of our own, as name and terminal nets
proc schematic_devices {} {
    set devices {}
    foreach line [split [stress::read netlist/mirror.spice] \n] {
        if {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_[np]mos\s} $line -> name d g s b]} {
            lappend devices $name [list $d $g $s $b]
        }
    }
    return $devices
}

# the bench's pairs: peak index to the two nets, read back from its probes
proc bench_pairs {text} {
    set pairs {}
    set index 0
    foreach line [split $text \n] {
        if {[regexp {^let span = abs\((.*)\)$} $line -> expression]} {
            incr index
            set nets {}
            foreach probe [regexp -all -inline {v\([^)]*\)} $expression] {
                regexp {v\((?:xbias\.)?([^)]*)\)} $probe -> net
                lappend nets [string toupper $net]
            }
            if {[llength $nets] == 1} {
                lappend nets GND
            }
            dict set pairs $index [lsort $nets]
        }
    }
    return $pairs
}

# The fake cell holds every net of the schematic at 0 V through a resistor, except those that
# a source of the case drives (net, pwl points against GND).
proc fake_cell {driven} {
    set nets {}
    foreach {name terminals} [stress::devices [stress::read netlist/mirror.spice]] {
        foreach net $terminals {
            if {$net ni {VDD12 EN IB1 GND} && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    set lines [list ".subckt mirror VDD12 EN IB1 GND"]
    foreach net $nets {
        if {[dict exists $driven $net]} {
            lappend lines "V$net $net GND pwl([dict get $driven $net])"
        } else {
            lappend lines "R$net $net GND 1k"
        }
    }
    lappend lines ".ends mirror"
    join $lines \n
}

# the committed bench on a fake cell, returning the figures asked for
proc run_cases {cases names} {
    set bench [stress::read benches/bias_stress.spice]
    set decks [dict create]
    dict for {name driven} $cases {
        set cell [fake_cell $driven]
        set deck [string map [list ".include ../netlist/mirror.spice" $cell] $bench]
        if {$deck eq $bench} {
            error "benches/bias_stress.spice includes no ../netlist/mirror.spice"
        }
        dict set decks $name $deck
    }
    set outputs [yucla::spice::run $decks ihp-sg13g2 $::scratch 2 300]
    set result [dict create]
    dict for {name text} $outputs {
        dict set result $name [yucla::spice::figures $text $names]
    }
    return $result
}

proc near {value expected {tolerance 1e-3}} {
    expr {abs($value - $expected) <= $tolerance}
}

# Generator

test stress-current {the committed bench is what the generator writes from netlist/mirror.spice} -body {
    expr {[stress::bench [stress::read netlist/mirror.spice]] eq [stress::read benches/bias_stress.spice]}
} -result 1

test stress-every-device {every lv device of the schematic has its figure, over every pair of its distinct terminals} -body {
    set text [stress::read benches/bias_stress.spice]
    set pairs [bench_pairs $text]
    set missing {}
    foreach {name nets} [schematic_devices] {
        set variable [string tolower $name]_v
        if {![regexp -line "^print $variable\$" $text]} {
            lappend missing "$name: not printed"
            continue
        }
        set covered {}
        foreach {-> index} [regexp -all -inline -line "^let $variable = peak(\\d+)\$" $text] {
            lappend covered [dict get $pairs $index]
        }
        foreach i {0 1 2 3} {
            foreach j {0 1 2 3} {
                set a [lindex $nets $i]
                set b [lindex $nets $j]
                if {$j <= $i || $a eq $b} continue
                if {[lsort [list $a $b]] ni $covered} {
                    lappend missing "$name: $a to $b"
                }
            }
        }
    }
    set generated [expr {[llength [stress::devices [stress::read netlist/mirror.spice]]] / 2}]
    list [expr {[llength [schematic_devices]] / 2 == $generated && $generated > 0}] $missing
} -result {1 {}}

test stress-continuation {a device written over continuation lines is read whole} -body {
    stress::devices ".subckt mirror VDD12 EN IB1 GND\nXM1 A B\n+ GND GND sg13_lv_nmos w=1u l=1u\n.ends\n"
} -result {M1 {A B GND GND}}

test stress-orphan-continuation {a continuation line with no line before it is refused} -body {
    stress::devices "+ A B GND GND sg13_lv_nmos\n.subckt mirror VDD12 EN IB1 GND\n.ends\n"
} -returnCodes error -result {stress: a continuation line with nothing before it}

test stress-unknown-model {a device that the bench neither covers nor leaves out by name is refused} -body {
    stress::devices ".subckt mirror VDD12 EN IB1 GND\nXM1 A B GND GND sg13_hv_nmos w=1u l=1u\n.ends\n"
} -returnCodes error -result {stress: XM1 is a 'sg13_hv_nmos', which the stress bench neither covers nor leaves out by name}

test stress-three-terminals {a MOS line with three terminals is refused} -body {
    stress::devices ".subckt mirror VDD12 EN IB1 GND\nXM1 A B GND sg13_lv_nmos w=1u l=1u\n.ends\n"
} -returnCodes error -result {stress: sg13_lv_nmos XM1 has 3 terminals, not 4}

test stress-garbled-line {a line that is no subcircuit call is refused} -body {
    stress::devices ".subckt mirror VDD12 EN IB1 GND\nM1 A B GND GND nmos\n.ends\n"
} -returnCodes error -result {stress: cannot read the line 'M1 A B GND GND nmos' of the cell}

test stress-no-cell {a netlist without the cell is refused} -body {
    stress::devices "* nothing\n.subckt other A B\n.ends\n"
} -returnCodes error -result {stress: the netlist holds no subcircuit mirror}

test stress-no-ends {a cell without .ends is refused} -body {
    stress::devices ".subckt mirror VDD12 EN IB1 GND\nXM1 A B GND GND sg13_lv_nmos w=1u l=1u\n"
} -returnCodes error -result {stress: the subcircuit mirror has no .ends}

test stress-missing-file {a missing netlist is refused} -body {
    stress::read build/tests/stress/none.spice
} -returnCodes error -match glob -result {couldn't open*}

# Measurement on known waveforms, VDD12 at 1.2 V. With every inner net at 0 V the widest pair
# is VDD12 or EN against GND, 1.2 V, and a dip of KICK to -0.2 V across MKICK and MSTART reads
# 1.4 V. The events are at 3, 4, 5 and 6 us, and each settled window opens 200 ns after one.

test stress-dip {a KICK dip of 200 mV during the 1 ns enable reads 1.4 V at its peak and leaves the settled figure at 1.2 V} -body {
    set cases [dict create dip [dict create KICK "0 0 4000.5n 0 4000.6n -0.2 4001.5n -0.2 4001.6n 0"]]
    set figures [dict get [run_cases $cases {peak_v settled_v mkick_v mstart_v minvn_v}] dip]
    puts "stress-dip: $figures"
    list [near [dict get $figures peak_v] 1.4] [near [dict get $figures mkick_v] 1.4] \
        [near [dict get $figures mstart_v] 1.4] [near [dict get $figures minvn_v] 1.2] \
        [near [dict get $figures settled_v] 1.2]
} -result {1 1 1 1 1}

test stress-greatest {of two peaks on different devices the greater counts, in either order} -body {
    set cases [dict create \
        kick_greater [dict create KICK "0 0 4000.5n 0 4000.6n -0.35 4001n -0.35 4001.1n 0" \
            ENB "0 0 5000.5n 0 5000.6n 1.3 5001n 1.3 5001.1n 0"] \
        enb_greater [dict create KICK "0 0 4000.5n 0 4000.6n -0.2 4001n -0.2 4001.1n 0" \
            ENB "0 0 5000.5n 0 5000.6n 1.5 5001n 1.5 5001.1n 0"]]
    set figures [run_cases $cases {peak_v mkick_v minvn_v}]
    puts "stress-greatest: $figures"
    list [near [dict get $figures kick_greater peak_v] 1.55] [near [dict get $figures kick_greater minvn_v] 1.3] \
        [near [dict get $figures enb_greater peak_v] 1.5] [near [dict get $figures enb_greater mkick_v] 1.4]
} -result {1 1 1 1}

test stress-ramp {a peak during the supply ramp counts at once and not once settled} -body {
    set cases [dict create ramp [dict create CASC "0 0 500n 0 500.1n 1.35 600n 1.35 600.1n 0"]]
    set figures [dict get [run_cases $cases {peak_v settled_v mfollow_v}] ramp]
    puts "stress-ramp: $figures"
    list [near [dict get $figures peak_v] 1.35] [near [dict get $figures mfollow_v] 1.35] \
        [near [dict get $figures settled_v] 1.2]
} -result {1 1 1}

test stress-window {a step ending 10 ns before a settled window opens stays out of it, one starting 10 ns after it opens is in} -body {
    set cases [dict create \
        before [dict create CASC "0 0 4150n 0 4150.1n 1.25 4190n 1.25 4190.1n 0"] \
        inside [dict create CASC "0 0 4210n 0 4210.1n 1.25 4250n 1.25 4250.1n 0"]]
    set figures [run_cases $cases {peak_v settled_v}]
    puts "stress-window: $figures"
    list [near [dict get $figures before settled_v] 1.2] [near [dict get $figures inside settled_v] 1.25] \
        [near [dict get $figures before peak_v] 1.25]
} -result {1 1 1}

test stress-millivolt {the settled figure is rounded to the millivolt: 1.2004 V reads 1.200 V and 1.2006 V reads 1.201 V} -body {
    set cases [dict create \
        below [dict create KICK "0 -0.0004 7000n -0.0004"] \
        above [dict create KICK "0 -0.0006 7000n -0.0006"]]
    set figures [run_cases $cases {settled_v}]
    puts "stress-millivolt: $figures"
    list [expr {[dict get $figures below settled_v] == 1.2}] [expr {[dict get $figures above settled_v] == 1.201}]
} -result {1 1}

test stress-missing-net {a cell without a net that the bench probes fails the run} -body {
    set bench [stress::read benches/bias_stress.spice]
    set cell [string map [list "RKICK KICK GND 1k\n" ""] [fake_cell {}]]
    set deck [string map [list ".include ../netlist/mirror.spice" $cell] $bench]
    yucla::spice::run [dict create missing $deck] ihp-sg13g2 $scratch 1 300
} -returnCodes error -match glob -result {yucla: ngspice*}

cleanupTests
