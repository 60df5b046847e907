package require cmdline

namespace eval yucla::cli {
    variable usage {yucla: sizing of a K-band HBT LNA

    yucla help                      this text
    yucla characterise [options]    npn13G2 over current density and emitter count, at one corner
    yucla size [DESIGN] [options]   size the LNA of a design file (default designs/lna.tcl)
    yucla window -z0 OHMS [-s11 DB] real input resistances that keep |S11| below the bound
    yucla crossings -fc GHZ -z1 OHMS -z2 OHMS -req OHMS
                                    real-axis crossings of an ideal dual-LC network
    yucla netlist [SIZED] [options]  the LNA core's schematic, its LVS view and Yucla's prediction
    yucla spiral -l HENRY [-f HZ] [-design FILE]
                                    a drawable spiral and its pi model
    yucla agree [options]           the agreement benches against Yucla's prediction
    yucla zin -nx N -density MA_UM2 -l3 HENRY [-corner NAME] [-vce V]
                                    Zin and Zopt of the degenerated stage over the band

Options of characterise:
    -corner NAME     tt, slow_hot or fast_cold, from signoff/lna.limits.toml (default tt)
    -out FILE        the table to write (default sized/npn13g2_CORNER.table)
    -kit NAME        the process kit under PDK_ROOT (default ihp-sg13g2)
    -jobs N          ngspice runs at a time, each in its own folder (default 2)

Options of size:
    -out FILE        the sized design (default sized/lna.tcl)
    -report FILE     the sizing report (default sized/lna.report)
    -kit NAME        the process kit under PDK_ROOT (default ihp-sg13g2)
    -jobs N          ngspice runs at a time (default 2)

Options of netlist:
    -out FILE        the core's schematic (default netlist/lna_core.spice), with the leaf cells beside it
    -klvs FILE       the core's view for the kit's KLayout LVS (default netlist/lna_core.klvs.spice)
    -predictions DIR the folder of Yucla's predictions (default sized)
    -design FILE     the design file of the prediction (default designs/lna.tcl)
    -nopredict       write the netlists only
    -jobs N          ngspice runs at a time (default 2)

Options of agree:
    -corner NAME     one corner (default every corner of signoff/lna.limits.toml)
    -netlist DIR     the folder of lna_core.spice and hbt_pair.spice (default netlist)
    -predictions DIR the folder of Yucla's predictions (default sized)
    -out DIR         the runs and the compared points (default build/agree)
    -jobs N          ngspice runs at a time (default 2)
}
}

proc yucla::cli::main {arguments} {
    variable usage
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    switch -- $command {
        "" - help - -help - --help {
            puts $usage
            return 0
        }
        characterise {
            set options {
                {corner.arg tt "corner"}
                {out.arg "" "table to write"}
                {kit.arg ihp-sg13g2 "process kit"}
                {jobs.arg 2 "parallel ngspice runs"}
            }
            if {[catch {cmdline::getoptions rest $options} parsed]} {
                puts stderr "yucla: [lindex [split $parsed \n] 0]"
                return 2
            }
            if {[llength $rest] > 0} {
                puts stderr "yucla: characterise takes no argument '[lindex $rest 0]'"
                return 2
            }
            if {[catch {jobs characterise $parsed} jobs]} {
                puts stderr $jobs
                return 2
            }
            set out [dict get $parsed out]
            if {$out eq ""} {
                set out sized/npn13g2_[dict get $parsed corner].table
            }
            set command [list bin/yucla characterise -corner [dict get $parsed corner] -out $out]
            if {[dict get $parsed kit] ne "ihp-sg13g2"} {
                lappend command -kit [dict get $parsed kit]
            }
            if {[catch {
                yucla::characterise::run kit [dict get $parsed kit] corner [dict get $parsed corner] \
                    out $out jobs $jobs command [join $command]
            } runs]} {
                puts stderr $runs
                return 1
            }
            puts "yucla: wrote $out from $runs ngspice runs"
            return 0
        }
        size {
            return [size $rest]
        }
        window {
            return [window $rest]
        }
        crossings {
            return [crossings $rest]
        }
        spiral {
            return [yucla::spiral::main $rest]
        }
        netlist {
            return [netlist $rest]
        }
        agree {
            return [agree $rest]
        }
        zin {
            return [zin $rest]
        }
        default {
            puts stderr "yucla: unknown command '$command' (try yucla help)"
            return 2
        }
    }
}

proc yucla::cli::options {command arguments options} {
    if {[catch {cmdline::getoptions arguments $options} parsed]} {
        error "yucla: [lindex [split $parsed \n] 0]"
    }
    return [list $parsed $arguments]
}

# Options of a command that takes no argument, the named ones read as doubles and the counts as
# integers
proc yucla::cli::numbers {command arguments options names {counts {}}} {
    lassign [options $command $arguments $options] parsed rest
    if {[llength $rest] > 0} {
        error "yucla: $command takes no argument '[lindex $rest 0]'"
    }
    set values {}
    foreach name $names {
        dict set values $name [number $parsed $name $command]
    }
    foreach name $counts {
        dict set values $name [count $parsed $name $command]
    }
    list $parsed $values
}

proc yucla::cli::number {parsed name command} {
    set value [dict get $parsed $name]
    set read [yucla::kit::real $value]
    if {$read eq ""} {
        error "yucla: $command wants -$name with a number, not '$value'"
    }
    return $read
}

proc yucla::cli::count {parsed name command} {
    set value [dict get $parsed $name]
    set read [yucla::kit::whole $value]
    if {$read eq ""} {
        error "yucla: $command wants -$name with a whole number, not '$value'"
    }
    return $read
}

# ngspice runs at a time
proc yucla::cli::jobs {command parsed} {
    set jobs [yucla::kit::whole [dict get $parsed jobs]]
    if {$jobs eq "" || $jobs < 1} {
        error "yucla: $command wants -jobs with a positive count, not '[dict get $parsed jobs]'"
    }
    return $jobs
}

proc yucla::cli::size {arguments} {
    set design designs/lna.tcl
    if {[llength $arguments] > 0 && ![string match -* [lindex $arguments 0]]} {
        set design [lindex $arguments 0]
        set arguments [lrange $arguments 1 end]
    }
    if {[catch {
        lassign [options size $arguments {
            {out.arg sized/lna.tcl "sized design"}
            {report.arg sized/lna.report "sizing report"}
            {kit.arg ihp-sg13g2 "process kit"}
            {jobs.arg 2 "parallel ngspice runs"}
        }] parsed rest
        if {[llength $rest] > 0} {
            error "yucla: size takes one design file, not '[join $rest]'"
        }
        set jobs [jobs size $parsed]
    } message]} {
        puts stderr $message
        return 2
    }
    set command [list bin/yucla size $design]
    foreach {name default} {out sized/lna.tcl report sized/lna.report kit ihp-sg13g2} {
        if {[dict get $parsed $name] ne $default} {
            lappend command -$name [dict get $parsed $name]
        }
    }
    if {[catch {
        set result [yucla::size::run design $design kit [dict get $parsed kit] jobs $jobs]
        yucla::size::write $result [dict get $parsed out] [dict get $parsed report] [join $command]
    } message]} {
        puts stderr [lindex [split $message \n] 0]
        return 1
    }
    puts "yucla: wrote [dict get $parsed out] and [dict get $parsed report] from [dict get $result runs] ngspice runs"
    return 0
}

proc yucla::cli::window {arguments} {
    if {[catch {
        lassign [numbers window $arguments {{z0.arg "" "reference impedance"} {s11.arg -10 "bound in dB"}} {z0 s11}] parsed values
        lassign [yucla::matching::window [dict get $values z0] [dict get $values s11]] low high
    } message]} {
        puts stderr $message
        return 2
    }
    puts [format "low = %.2f ohm" $low]
    puts [format "high = %.2f ohm" $high]
    return 0
}

proc yucla::cli::crossings {arguments} {
    if {[catch {
        lassign [numbers crossings $arguments {{fc.arg "" "GHz"} {z1.arg "" "ohm"} {z2.arg "" "ohm"} {req.arg "" "ohm"}} \
            {fc z1 z2 req}] parsed values
    } message]} {
        puts stderr $message
        return 2
    }
    dict with values {}
    if {[catch {yucla::matching::crossings [expr {$fc * 1e9}] $z1 $z2 $req} found]} {
        puts stderr $found
        return 1
    }
    foreach {name frequency resistance} {fl fl rl fc fc rc fh fh rh} {
        puts [format "%s = %.4f GHz, Re Zin = %.3f ohm" $name [expr {[dict get $found $frequency] / 1e9}] [dict get $found $resistance]]
    }
    return 0
}

proc yucla::cli::zin {arguments} {
    if {[catch {
        lassign [numbers zin $arguments {
            {nx.arg "" "emitter count"} {density.arg "" "mA/um2"} {l3.arg "" "H"}
            {corner.arg tt "corner"} {vce.arg 1.2 "V"} {design.arg designs/lna.tcl "design file"}
            {kit.arg ihp-sg13g2 "process kit"}
        } {density l3 vce} {nx}] parsed values
    } message]} {
        puts stderr $message
        return 2
    }
    dict with values {}
    if {[catch {
        set design [yucla::design::read [dict get $parsed design]]
        set kit [dict get $parsed kit]
        yucla::kit::root $kit
        set corner [yucla::kit::corner signoff/lna.limits.toml [dict get $parsed corner]]
        set table [yucla::table::read sized/npn13g2_[dict get $parsed corner].table]
        set row [yucla::lna::row_at $table $nx $vce $density]
        set re [yucla::kit::emitter_resistance $kit [yucla::kit::hbt_section [dict get $corner hbt]] $nx [dict get $corner temp]]
        set model [yucla::device::hybrid $row $re]
        set lines {}
        foreach f [yucla::lna::frequencies [dict get $design band_low_ghz] [dict get $design band_high_ghz] 1] {
            set zin [yucla::stage::zin $model $l3 $f]
            set noise [yucla::stage::noise $model [yucla::device::table_noise $row $f] $l3 $f]
            lappend lines [format "%.0f %.3f %.3f %.3f %.3f %.4f" [expr {$f / 1e9}] {*}$zin {*}[dict get $noise zopt] \
                [expr {10.0 * log10([dict get $noise fmin])}]]
        }
    } message]} {
        puts stderr [lindex [split $message \n] 0]
        return 1
    }
    puts "f_ghz zin_re zin_im zopt_re zopt_im nfmin_db"
    puts [join $lines \n]
    return 0
}

proc yucla::cli::netlist {arguments} {
    set sized sized/lna.tcl
    if {[llength $arguments] > 0 && ![string match -* [lindex $arguments 0]]} {
        set sized [lindex $arguments 0]
        set arguments [lrange $arguments 1 end]
    }
    if {[catch {
        lassign [options netlist $arguments {
            {out.arg netlist/lna_core.spice "schematic"}
            {klvs.arg netlist/lna_core.klvs.spice "view for the kit's KLayout LVS"}
            {predictions.arg sized "folder of the predictions"}
            {design.arg designs/lna.tcl "design file"}
            {kit.arg ihp-sg13g2 "process kit"}
            {jobs.arg 2 "parallel ngspice runs"}
            {nopredict "write the netlists only"}
        }] parsed rest
        if {[llength $rest] > 0} {
            error "yucla: netlist takes one sized design, not '[join $rest]'"
        }
        set jobs [jobs netlist $parsed]
    } message]} {
        puts stderr $message
        return 2
    }
    if {[catch {
        set written [yucla::netlist::write [dict create sized $sized out [dict get $parsed out] klvs [dict get $parsed klvs] \
            predictions [dict get $parsed predictions] design [dict get $parsed design] kit [dict get $parsed kit] \
            limits signoff/lna.limits.toml tables sized folder build/yucla/netlist jobs $jobs \
            predict [expr {![dict get $parsed nopredict]}] command "bin/yucla netlist $sized"]]
    } message]} {
        puts stderr [lindex [split $message \n] 0]
        return 1
    }
    puts "yucla: wrote [join $written {, }]"
    return 0
}

proc yucla::cli::agree {arguments} {
    if {[catch {
        lassign [options agree $arguments {
            {corner.arg "" "one corner"}
            {netlist.arg netlist "folder of the schematics"}
            {predictions.arg sized "folder of the predictions"}
            {out.arg build/agree "folder of the runs"}
            {jobs.arg 2 "parallel ngspice runs"}
            {kit.arg ihp-sg13g2 "process kit"}
        }] parsed rest
        if {[llength $rest] > 0} {
            error "yucla: agree takes no argument '[lindex $rest 0]'"
        }
        set jobs [jobs agree $parsed]
    } message]} {
        puts stderr $message
        return 2
    }
    if {[catch {
        set judged [yucla::agree::run corners [dict get $parsed corner] netlist [dict get $parsed netlist] \
            predictions [dict get $parsed predictions] folder [dict get $parsed out] jobs $jobs kit [dict get $parsed kit]]
    } message]} {
        puts stderr [lindex [split $message \n] 0]
        return 1
    }
    puts [yucla::agree::table $judged]
    set failed {}
    dict for {corner result} $judged {
        foreach key [dict get $result failed] {
            lappend failed "$key at $corner"
        }
    }
    if {[llength $failed] > 0} {
        puts "yucla: agreement fails: [join $failed {, }]"
        return 1
    }
    puts "yucla: agreement holds at [join [dict keys $judged] {, }]"
    return 0
}
