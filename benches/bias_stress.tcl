# Writes benches/bias_stress.spice from the lv devices of netlist/mirror.spice: tclsh benches/bias_stress.tcl [NETLIST [BENCH]]

namespace eval stress {
    # events of the bench: name, time, EN edge
    variable events {
        ramp 0 0
        disable_1ns 3e-6 1e-9
        enable_1ns 4e-6 1e-9
        disable_100ps 5e-6 1e-10
        enable_100ps 6e-6 1e-10
    }
    variable stop 7e-6
    variable ramp 1e-6
    variable settle 200e-9
    variable ports {VDD12 vdd12 EN en IB1 ib1 GND 0}
    variable covered {sg13_lv_nmos sg13_lv_pmos}
    variable others {rppd}
}

# lv devices of the cell as a list of name and terminal nets (drain, gate, source, bulk)
proc stress::devices {text} {
    variable covered
    variable others
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match +* $line]} {
            if {[llength $lines] == 0} {
                error "stress: a continuation line with nothing before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set seen 0
    set devices {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt" && [lindex $fields 1] eq "mirror"} {
            set inside 1
            set seen 1
            continue
        }
        if {!$inside || $line eq "" || [string match {\**} $line]} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {![string match x* $first]} {
            error "stress: cannot read the line '$line' of the cell"
        }
        set nets {}
        foreach field [lrange $fields 1 end] {
            if {[string match *=* $field]} break
            lappend nets $field
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        if {$model in $covered} {
            if {[llength $nets] != 4} {
                error "stress: $model [lindex $fields 0] has [llength $nets] terminals, not 4"
            }
            lappend devices [string range [lindex $fields 0] 1 end] $nets
        } elseif {$model ni $others} {
            error "stress: [lindex $fields 0] is a '$model', which the stress bench neither covers nor leaves out by name"
        }
    }
    if {!$seen} {
        error "stress: the netlist holds no subcircuit mirror"
    }
    if {$inside} {
        error "stress: the subcircuit mirror has no .ends"
    }
    if {[llength $devices] == 0} {
        error "stress: the cell holds no lv device"
    }
    return $devices
}

# a net of the cell as the bench probes it
proc stress::probe {net} {
    variable ports
    set upper [string toupper $net]
    if {[dict exists $ports $upper]} {
        set node [dict get $ports $upper]
        return [expr {$node eq "0" ? "" : "v($node)"}]
    }
    return "v(xbias.[string tolower $net])"
}

proc stress::difference {a b} {
    set first [probe $a]
    set second [probe $b]
    if {$first eq ""} {
        return "abs($second)"
    }
    if {$second eq ""} {
        return "abs($first)"
    }
    return "abs($first - $second)"
}

# a time as the deck writes it, in ns
proc stress::seconds {value} {
    return [format %gn [expr {$value * 1e9}]]
}

proc stress::bench {text} {
    variable events
    variable stop
    variable ramp
    variable settle
    set devices [devices $text]

    # EN follows the supply during the ramp, then takes each edge in turn
    set points [list 0 0 [seconds $ramp] {{vdd}}]
    set level {{vdd}}
    foreach {name start edge} [lrange $events 3 end] {
        set next [expr {[string match enable* $name] ? "{vdd}" : "0"}]
        lappend points [seconds $start] $level [seconds [expr {$start + $edge}]] $next
        set level $next
    }

    # node pairs, each once
    set pairs {}
    set device_pairs {}
    foreach {name nets} $devices {
        set own {}
        foreach i {0 1 2 3} {
            foreach j {0 1 2 3} {
                if {$j <= $i} continue
                set a [string toupper [lindex $nets $i]]
                set b [string toupper [lindex $nets $j]]
                if {$a eq $b} continue
                set key [lsort [list $a $b]]
                if {$key ni $pairs} {
                    lappend pairs $key
                }
                set index [lsearch -exact $pairs $key]
                if {$index ni $own} {
                    lappend own $index
                }
            }
        }
        dict set device_pairs $name $own
    }

    # settled windows, from $settle after each event to the next one
    set windows {}
    set starts {}
    foreach {name start edge} $events {
        lappend starts [expr {$start + ($name eq "ramp" ? $ramp : 0)}]
    }
    foreach begin $starts end [concat [lrange $starts 1 end] $stop] {
        lappend windows "((time ge [seconds [expr {$begin + $settle}]]) and (time lt [seconds $end]))"
    }

    set out {}
    lappend out "* Bias cell voltage stress, written by benches/bias_stress.tcl from netlist/mirror.spice: largest voltage across each lv device"
    lappend out "* kit models and the cell for a run by hand, which signoff replaces with its own"
    lappend out ".lib cornerMOSlv.lib mos_tt"
    lappend out ".lib cornerRES.lib res_typ"
    lappend out ".lib cornerCAP.lib cap_typ"
    lappend out ".lib cornerHBT.lib hbt_typ"
    lappend out ".include ../netlist/mirror.spice"
    lappend out ".param vdd=1.2"
    lappend out ""
    lappend out "* supply ramp of [seconds $ramp]s with EN tied to it, then EN falls and rises with 1 ns and 100 ps edges"
    lappend out "Vdd vdd12 0 pwl(0 0 [seconds $ramp] {vdd})"
    lappend out "Ven en 0 pwl([join $points])"
    lappend out "Xbias vdd12 en ib1 0 mirror"
    lappend out ""
    lappend out "* LNA side: replica QR and the two VB1 decoupling capacitors"
    lappend out "Vqr ib1 qr 0"
    lappend out "XQR qr qr 0 0 npn13G2 Nx=1 le=0.9u we=0.07u"
    lappend out "XCVB1_1 ib1 0 cap_cmim w=57.68u l=57.68u"
    lappend out "XCVB1_2 ib1 0 cap_cmim w=57.68u l=57.68u"
    lappend out ""
    lappend out "* Gear integration, because the trapezoidal rule rang past the supply after the 100 ps edges."
    lappend out ".option method=gear"
    lappend out ""
    lappend out ".control"
    lappend out "tran 0.1n [seconds $stop] 0 0.1n"
    lappend out ""
    lappend out "* settled: from [seconds $settle]s after the end of the ramp and after each EN edge, until the next event"
    lappend out "let settled = [join $windows " or "]"
    lappend out ""
    lappend out "* each pair of nets that some lv device spans, its peak and its largest value once settled"
    lappend out "let settled_v = 0"
    set index 0
    foreach pair $pairs {
        incr index
        lappend out "let span = [difference {*}$pair]"
        lappend out "let peak$index = vecmax(span)"
        lappend out "if vecmax(span * settled) > settled_v"
        lappend out "let settled_v = vecmax(span * settled)"
        lappend out "end"
    }
    lappend out ""
    lappend out "* largest voltage across each device"
    lappend out "let peak_v = 0"
    foreach {name own} $device_pairs {
        set variable [string tolower $name]_v
        lappend out "let $variable = 0"
        foreach index $own {
            incr index
            lappend out "if peak$index > $variable"
            lappend out "let $variable = peak$index"
            lappend out "end"
        }
        lappend out "if $variable > peak_v"
        lappend out "let peak_v = $variable"
        lappend out "end"
        lappend out "print $variable"
    }
    lappend out ""
    lappend out "* A node that EN pulled to a rail creeps back over microseconds, so the settled figure is given"
    lappend out "* to the millivolt."
    lappend out "let settled_v = floor(settled_v * 1000 + 0.5) / 1000"
    lappend out "print peak_v settled_v"
    lappend out ".endc"
    lappend out ""
    lappend out ".end"
    return "[join $out \n]\n"
}

proc stress::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set netlist [expr {[llength $argv] > 0 ? [lindex $argv 0] : "netlist/mirror.spice"}]
    set bench [expr {[llength $argv] > 1 ? [lindex $argv 1] : "benches/bias_stress.spice"}]
    set text [stress::bench [stress::read $netlist]]
    set channel [open $bench.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $bench.new $bench
}
