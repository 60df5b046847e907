package require cmdline

namespace eval yucla::cli {
    variable usage {yucla: sizing of a K-band HBT LNA

    yucla help                      this text
    yucla characterise [options]    npn13G2 over current density and emitter count, at one corner

Options of characterise:
    -corner NAME     tt, slow_hot or fast_cold, from signoff/lna.limits.toml (default tt)
    -out FILE        the table to write (default sized/npn13g2_CORNER.table)
    -kit NAME        the process kit under PDK_ROOT (default ihp-sg13g2)
    -jobs N          ngspice runs at a time, each in its own folder (default 2)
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
            set jobs [dict get $parsed jobs]
            if {![string is integer -strict $jobs] || $jobs < 1} {
                puts stderr "yucla: -jobs wants a positive count, not '$jobs'"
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
        default {
            puts stderr "yucla: unknown command '$command' (try yucla help)"
            return 2
        }
    }
}
