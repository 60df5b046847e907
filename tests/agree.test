package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [pwd]
package require yucla

set scratch [file join [pwd] build tests agree]
file delete -force $scratch
file mkdir $scratch

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# one corner's figures, equal at every GHz of the band but for the offsets given
proc figures {gamma_offset nf_sp_offset nf_noise_offset} {
    set s {{{-0.2 -0.15} {0.01 0.0}} {{-4.8 -0.9} {-0.6 -0.5}}}
    set prediction [dict create rows {}]
    set sp {}
    set noise {}
    for {set f 22} {$f <= 38} {incr f} {
        dict set prediction rows $f [dict create s $s nf 2.0 mu 1.1]
        set shifted $s
        lset shifted 0 0 [list [expr {-0.2 + $gamma_offset}] -0.15]
        # at 290 K the referral leaves NF as it is
        dict set sp $f [dict create s $shifted nf [expr {2.0 + $nf_sp_offset}]]
        dict set noise $f [expr {2.0 + $nf_noise_offset}]
    }
    list $prediction $sp $noise
}

proc judged {gamma nf_sp nf_noise} {
    lassign [figures $gamma $nf_sp $nf_noise] prediction sp noise
    set points [yucla::agree::compare $prediction $sp $noise 290.0]
    set touchstone [list [dict create f 22 s11_db 0.0 s21_db 0.0 zin 0.0 mu 0.0]]
    dict get [yucla::agree::judge $points $touchstone] failed
}

# tolerances

test gamma-inside {a Gamma 0.0499 off passes} -body {
    judged 0.0499 0.0 0.0
} -result {}

test gamma-past {a Gamma 0.0501 off fails} -body {
    judged 0.0501 0.0 0.0
} -result {gamma}

test nf-sp-edges {NF 0.299 dB off the .sp figure passes and 0.301 dB fails} -body {
    list [judged 0.0 0.299 0.0] [judged 0.0 0.301 0.0] [judged 0.0 -0.301 0.0]
} -result {{} nf_vs_sp nf_vs_sp}

test nf-noise-edges {NF 0.299 dB off the .noise figure passes and 0.301 dB fails} -body {
    list [judged 0.0 0.0 0.299] [judged 0.0 0.0 0.301]
} -result {{} nf_vs_noise}

test touchstone-edges {scikit-rf's figures 0.0099 dB and 0.0009 off pass, 0.0101 dB and 0.0011 fail} -body {
    set points [lindex [figures 0.0 0.0 0.0] 0]
    set compared [yucla::agree::compare {*}[figures 0.0 0.0 0.0] 290.0]
    set result {}
    foreach {key inside past} {s11_db 0.0099 0.0101 s21_db 0.0099 0.0101 zin 0.0009 0.0011 mu 0.0009 0.0011} {
        foreach value [list $inside $past] {
            set touchstone [list [dict create f 22 s11_db 0.0 s21_db 0.0 zin 0.0 mu 0.0]]
            lset touchstone 0 [dict replace [lindex $touchstone 0] $key $value]
            lappend result [dict get [yucla::agree::judge $compared $touchstone] failed]
        }
    }
    set result
} -result {{} s11_db {} s21_db {} zin {} mu}

# worst point

test worst-order {the worst point is found whichever comes first} -body {
    set a [dict create f 22 gamma 0.01]
    set b [dict create f 30 gamma 0.03]
    list [dict get [yucla::agree::worst [list $a $b] gamma] f] [dict get [yucla::agree::worst [list $b $a] gamma] f]
} -result {30 30}

test worst-empty {no points is an error, never a pass} -body {
    yucla::agree::worst {} gamma
} -returnCodes error -result {yucla: no points to search for the worst gamma}

# the comparison against the Touchstone reader

test touchstone-garbled {a garbled line of the reader fails} -body {
    lassign [figures 0.0 0.0 0.0] - sp
    yucla::agree::compare_touchstone $sp [list "22 -14.1 13.2 41.0 -8.0 1.1x"]
} -returnCodes error -match glob -result {*printed '1.1x', not a number}

test touchstone-short {a Touchstone file with fewer points than the run fails} -body {
    lassign [figures 0.0 0.0 0.0] - sp
    yucla::agree::compare_touchstone $sp [list "22 -14.1 13.2 41.0 -8.0 1.1"]
} -returnCodes error -match glob -result {*holds 1 points, and ngspice printed 17}

test touchstone-fields {a line of five fields fails} -body {
    lassign [figures 0.0 0.0 0.0] - sp
    yucla::agree::compare_touchstone $sp [list "22 -14.1 13.2 41.0 -8.0"]
} -returnCodes error -match glob -result {*printed '22 -14.1 13.2 41.0 -8.0' on line 1}

# ngspice output

test sp-truncated {an .sp output without its nf vector fails} -body {
    yucla::agree::sp_figures "Index   frequency       s11r            s11i\n0\t2.2e+10\t-0.2\t-0.1\n"
} -returnCodes error -match glob -result {*printed no vector s21r}

test sp-garbled {an .sp value that is no number fails} -body {
    yucla::agree::noise_figures "Index   frequency       nf\n0\t2.2e+10\t1.4x\n"
} -returnCodes error -match glob -result {*printed nf\[0\] as '1.4x', not a number}

test sp-off-grid {a point off the 1 GHz grid fails} -body {
    yucla::agree::noise_figures "Index   frequency       nf\n0\t2.25e+10\t1.4\n"
} -returnCodes error -match glob -result {*lies off the 1 GHz grid}

test sp-missing-point {a band point that the run did not print fails} -body {
    lassign [figures 0.0 0.0 0.0] prediction sp noise
    dict unset noise 30
    yucla::agree::compare $prediction $sp $noise 290.0
} -returnCodes error -result {yucla: the .noise figures hold no point at 30 GHz}

# predictions

test prediction-missing {a corner with no prediction fails} -body {
    yucla::agree::run predictions [file join $scratch none] folder [file join $scratch run] corners tt
} -returnCodes error -match glob -result {yucla: there is no prediction */lna_core_tt.prediction}

test prediction-short {a prediction cut after its header fails} -body {
    yucla::agree::read_prediction tests/cases/agree_check/short_prediction.txt
} -returnCodes error -match glob -result {*has no rows}

test prediction-garbled {a garbled value fails} -body {
    yucla::agree::read_prediction tests/cases/agree_check/garbled_prediction.txt
} -returnCodes error -match glob -result {*:7: '2.1O' is not a number}

test prediction-header {a wrong column line fails} -body {
    yucla::agree::read_prediction tests/cases/agree_check/noheader_prediction.txt
} -returnCodes error -match glob -result {*is not the prediction's header}

test prediction-committed {the committed predictions read, one a corner} -body {
    lmap corner {tt slow_hot fast_cold} {
        set prediction [yucla::agree::read_prediction sized/lna_core_$corner.prediction]
        list [dict get $prediction corner] [dict size [dict get $prediction rows]]
    }
} -result {{tt 100} {slow_hot 100} {fast_cold 100}}

test fill-unfilled {a bench field left unfilled fails} -body {
    yucla::agree::fill "V1 a 0 dc {vdd}\nI1 0 b dc {ib1}\n" {vdd 2.5}
} -returnCodes error -result {yucla: the bench leaves {ib1} unfilled}

# the 290 K referral, second calculation: a matched attenuator of loss L at T has
# F290 = 1 + (L - 1) T / 290, and the noise bench's formula with the referral must give it

test referral-attenuator {the noise bench's NF, referred to 290 K, of a 6 dB attenuator at -40 and 85 C} -body {
    set template [read_file tests/cases/agree_check/attenuator_noise.spice]
    set decks {}
    foreach temp {-40 85} {
        dict set decks $temp [yucla::agree::fill $template [dict create temp $temp kelvin [expr {$temp + 273.15}]]]
    }
    set outputs [yucla::spice::run $decks ihp-sg13g2 [file join $scratch attenuator] 2]
    set elements [list [list branch a 0 [yucla::network::conductance 150.4762]] \
        [list branch a b [yucla::network::conductance 37.5]] [list branch b 0 [yucla::network::conductance 150.4762]]]
    set loss [expr {1.0 / [yucla::network::cabs [lindex [dict get [yucla::network::two_port $elements a b 50.0 290.0 0] s] 1 0]] ** 2}]
    set result {}
    foreach temp {-40 85} {
        set nf [dict get [yucla::agree::noise_figures [dict get $outputs $temp]] 30]
        set referred [yucla::characterise::noise_figure_290 $nf $temp]
        set expected [expr {10.0 * log10(1.0 + ($loss - 1.0) * ($temp + 273.15) / 290.0)}]
        puts "referral-attenuator: $temp C: ngspice [format %.4f $nf] dB, referred [format %.4f $referred] dB, by hand [format %.4f $expected] dB"
        lappend result [expr {abs($referred - $expected) < 0.01}]
    }
    set result
} -result {1 1}

# the netlist

test netlist-fresh {the committed netlists and predictions equal fresh ones from sized/lna.tcl} -body {
    set written [yucla::netlist::write [dict create sized sized/lna.tcl out [file join $scratch lna_core.spice] \
        klvs [file join $scratch lna_core.klvs.spice] predictions $scratch design designs/lna.tcl kit ihp-sg13g2 \
        limits signoff/lna.limits.toml tables sized folder [file join $scratch netlist] jobs 2 predict 1 \
        command "bin/yucla netlist sized/lna.tcl"]]
    set differing {}
    foreach fresh $written {
        set name [file tail $fresh]
        set committed [expr {[string match *.prediction $name] ? "sized/$name" : "netlist/$name"}]
        if {![file exists $committed] || [read_file $committed] ne [read_file $fresh]} {
            lappend differing $committed
        }
    }
    list [llength $written] $differing
} -result {29 {}}

test netlist-no-m {no subcircuit of ours carries m=} -body {
    regexp -nocase {\sm=} [read_file netlist/lna_core.spice]
} -result 0

test netlist-ports {the core's ports are RFIN RFOUT VCC IB1 EN GND} -body {
    regexp -line {^\.subckt lna_core (.*)$} [read_file netlist/lna_core.spice] -> ports
    set ports
} -result {RFIN RFOUT VCC IB1 EN GND}

test netlist-vb2-switch {VB2 is gated by a thick-oxide device and no 1.2 V device sits in the core} -body {
    set text [read_file netlist/lna_core.spice]
    list [regexp -line {^XMSW SW EN GND GND sg13_hv_nmos } $text] [regexp {sg13_lv_} $text]
} -result {1 0}

test netlist-sized {the netlist's spirals carry the sized geometry} -body {
    source sized/lna.tcl
    regexp -line {^XL3 E1 GND GND inductor2 w=([0-9.]+)u s=([0-9.]+)u d=([0-9.]+)u nr_r=(\d+) feed=([0-9.]+)u$} \
        [read_file netlist/lna_core.spice] -> w s d nr feed
    list [expr {$w == $l3_w}] [expr {$d == $l3_d}] [expr {$nr == $l3_nr}] [expr {$feed == $spiral_feed}]
} -result {1 1 1 1}

cleanupTests
