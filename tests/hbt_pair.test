package require tcltest 2.5
namespace import tcltest::*

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "no figure $name"
    }
    return $value
}

test schematic-counts {the schematic's emitter counts and MIM size are the sized values} -body {
    source sized/lna.tcl
    set netlist [read_file netlist/hbt_pair.spice]
    regexp -line {^XQ1 .* npn13G2 Nx=(\d+)} $netlist -> nx1
    regexp -line {^XQ2 .* npn13G2 Nx=(\d+)} $netlist -> nx2
    regexp -line {^XCVB2 .* cap_cmim w=([0-9.]+)u l=([0-9.]+)u} $netlist -> w l
    list [expr {$nx1 == $q1_nx}] [expr {$nx2 == $q2_nx}] [expr {$w == $vb2_cap_w}] [expr {$l == $vb2_cap_l}]
} -result {1 1 1 1}

test schematic-no-m {no device in the schematic is multiplied with m} -body {
    regexp -nocase {\sm\s*=} [read_file netlist/hbt_pair.spice]
} -result 0

# Hand calculation from the drawing rules: Q2 sits 3.58 + 0.3 + 3.13 um above Q1, its base strip
# centre is 1.14 um below its origin, the ground column is centred on the bar between the rings,
# and the MIM edge is 0.75 + 0.6 um above the column's top.
test loop-length {the drawn VB2 loop agrees with a hand calculation} -body {
    set report [read_file build/reports/hbt_pair_loop.txt]
    set q2_y [expr {3.58 + 0.3 + 3.13}]
    set base [expr {$q2_y - 1.14}]
    set ground [expr {(3.08 + $q2_y - 2.63) / 2.0}]
    set mim [expr {$ground + 0.45 + 0.75 + 0.6}]
    set hand [expr {(5.09 - 1.04) + ($base - $mim) + ($mim + 0.2 - $ground) + (6.43 - 1.04) + ($ground - 3.58)}]
    expr {abs([figure $report loop_um] - $hand) < 0.02}
} -result 1

test loop-figure-garbled {a loop report without its figure fails} -body {
    figure "loop_um = twelve\n" loop_um
} -returnCodes error -result {no figure loop_um}

cleanupTests
