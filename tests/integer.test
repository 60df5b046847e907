package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [pwd]
package require yucla

set root [pwd]
set scratch [file join $root build tests integer]
file delete -force $scratch
file mkdir $scratch
set tcl [info nameofexecutable]
set cases [file join $root tests cases integer]

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# bin/yucla run in a folder, with its exit code and output
proc yucla_exit {folder args} {
    set here [pwd]
    cd $folder
    set status [catch {exec $::tcl [file join $::root bin yucla] {*}$args 2>@1} output options]
    cd $here
    if {$status} {
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    list 0 $output
}

# A file of `set key value` lines with every number but the counts written whole where it is
# whole (style whole) or with a decimal point (style decimal). A line of changes replaces keys.
proc respell {source path style counts {changes {}}} {
    set lines {}
    foreach line [split [read_file $source] \n] {
        if {[regexp {^set (\S+) (\S+)$} $line -> key value]} {
            if {[dict exists $changes $key]} {
                set value [dict get $changes $key]
            } elseif {$key ni $counts && [string is double -strict $value]} {
                if {$style eq "whole" && $value == floor($value)} {
                    set value [format %.0f $value]
                } elseif {$style eq "decimal" && ![regexp {[.eE]} $value]} {
                    append value .0
                }
            }
            set line "set $key $value"
        }
        lappend lines $line
    }
    write_file $path [join $lines \n]
    return $path
}

set design_counts {q2_nx qr_nx vb2_switch_ng spiral_turns_max pad_shield_metal feed_metal}
set whole_design [respell designs/lna.tcl [file join $scratch design_whole.tcl] whole $design_counts]
set decimal_design [respell designs/lna.tcl [file join $scratch design_decimal.tcl] decimal $design_counts]

set sized_counts {q1_nx q2_nx qr_nx l1_nr l2_nr l3_nr l4_nr vb2_switch_ng vb1_decouple_count vcc_decouple_count}
set decimal_sized [respell sized/lna.tcl [file join $scratch sized_decimal.tcl] decimal $sized_counts]

# a folder for yucla zin with the limits file and one table as sized/npn13g2_tt.table
proc zin_folder {name table} {
    set folder [file join $::scratch $name]
    file mkdir [file join $folder signoff] [file join $folder sized]
    file copy -force signoff/lna.limits.toml [file join $folder signoff]
    file copy -force $table [file join $folder sized npn13g2_tt.table]
    return $folder
}

test integer-respelled {the respelled files differ from each other in their text} -body {
    list [expr {[read_file $whole_design] ne [read_file $decimal_design]}] \
        [expr {[read_file sized/lna.tcl] ne [read_file $decimal_sized]}]
} -result {1 1}

# numbers as written

test integer-real {a number in decimal notation reads as a double, anything else as nothing} -body {
    lmap text {30 30.0 -11.5 +3 .5 5. 1e-12 2.5E3 010 0x10 Inf NaN 1e400 {} 3,5 {5 }} {
        yucla::kit::real $text
    }
} -result {30.0 30.0 -11.5 3.0 0.5 5.0 1e-12 2500.0 10.0 {} {} {} {} {} {} {}}

test integer-whole {a count in decimal digits reads as an integer, anything else as nothing} -body {
    lmap text {8 010 -3 +2 8.0 1e1 0x10 {} eight} {
        yucla::kit::whole $text
    }
} -result {8 10 -3 2 {} {} {} {} {}}

# yucla crossings: Re Zin at fL and fH is Z1 Z2 / REQ = 2100 / 45 = 46.667 ohm, which a
# division of integers would cut to 46

test integer-crossings {yucla crossings prints the same figures for 30 and 30.0, with Z1 Z2 / REQ whole} -body {
    set whole [yucla_exit $root crossings -fc 30 -z1 30 -z2 70 -req 45]
    set decimal [yucla_exit $root crossings -fc 30.0 -z1 30.0 -z2 70.0 -req 45.0]
    list [expr {$whole eq $decimal}] {*}$whole
} -result [list 1 0 "fl = 28.2016 GHz, Re Zin = 46.667 ohm\nfc = 30.0000 GHz, Re Zin = 45.000 ohm\nfh = 31.9131 GHz, Re Zin = 46.667 ohm"]

# yucla window

test integer-window {yucla window prints the same edges for 30 and 30.0} -body {
    set whole [yucla_exit $root window -z0 30 -s11 -10]
    set decimal [yucla_exit $root window -z0 30.0 -s11 -10.0]
    list [expr {$whole eq $decimal}] {*}$whole
} -result [list 1 0 "low = 15.58 ohm\nhigh = 57.75 ohm"]

# table reader and yucla zin. Between the fixture's rows at 10 and 20 mA/um2, gm at 15 mA/um2 is
# 99 + 35 x 5 / 10 = 116.5 mS, which a division of integers would cut to 116.

test integer-table-at {a column is interpolated alike in a table of whole numbers and of decimals} -body {
    lmap name {whole decimal} {
        set series [yucla::table::series [yucla::table::read [file join $cases npn13g2_$name.table]] 8 1]
        list [yucla::table::at $series 15 gm_ms] [yucla::table::at $series 15 zopt22_re]
    }
} -result {{116.5 146.5} {116.5 146.5}}

test integer-zin {yucla zin prints the same figures for a table, density, VCE and design of whole numbers and of decimals} -body {
    set whole [yucla_exit [zin_folder zin_whole [file join $cases npn13g2_whole.table]] zin -nx 8 -density 15 -vce 1 -l3 40e-12 \
        -design $whole_design]
    set decimal [yucla_exit [zin_folder zin_decimal [file join $cases npn13g2_decimal.table]] zin -nx 8 -density 15.0 -vce 1.0 \
        -l3 40.0e-12 -design $decimal_design]
    list [expr {$whole eq $decimal}] [lindex $whole 0] [llength [split [lindex $whole 1] \n]]
} -result {1 0 18}

test integer-zin-committed {yucla zin on the committed table prints the same figures for 15 and 15.0 mA/um2} -body {
    set whole [yucla_exit $root zin -nx 8 -density 15 -l3 40e-12]
    set decimal [yucla_exit $root zin -nx 8 -density 15.0 -l3 40e-12 -vce 1.20]
    list [expr {$whole eq $decimal}] [lindex $whole 0]
} -result {1 0}

test integer-zin-count {an emitter count that is not a whole number fails} -body {
    list [yucla_exit $root zin -nx 8.0 -density 15 -l3 40e-12] [yucla_exit $root zin -nx 8.5 -density 15 -l3 40e-12]
} -result {{2 {yucla: zin wants -nx with a whole number, not '8.0'}} {2 {yucla: zin wants -nx with a whole number, not '8.5'}}}

# yucla spiral

test integer-spiral {yucla spiral prints the same spiral for whole and decimal limits and frequency} -body {
    set whole [yucla_exit $root spiral -l 300e-12 -f 30000000000 -design $whole_design]
    set decimal [yucla_exit $root spiral -l 300e-12 -f 30000000000.0 -design $decimal_design]
    set centre_whole [yucla_exit $root spiral -l 44e-12 -design $whole_design]
    set centre_decimal [yucla_exit $root spiral -l 44e-12 -design $decimal_design]
    list [expr {$whole eq $decimal}] [lindex $whole 0] [expr {$centre_whole eq $centre_decimal}] [lindex $centre_whole 0]
} -result {1 0 1 0}

# design reader

test integer-design-read {the design reads to the same values with whole numbers and with decimals} -body {
    set whole [yucla::design::read $whole_design]
    set decimal [yucla::design::read $decimal_design]
    list [dict size $whole] [lmap key [dict keys $whole] {
        expr {[dict get $whole $key] eq [dict get $decimal $key] ? [continue] : $key}
    }]
} -result [list [llength $yucla::design::keys] {}]

test integer-design-types {counts read as integers and every other value as a double} -body {
    set design [yucla::design::read $whole_design]
    list [dict get $design q2_nx] [dict get $design feed_metal] [dict get $design band_low_ghz] [dict get $design supply_budget_ma]
} -result {6 7 22.0 9.0}

test integer-design-derived {the sizing's figures from the design are the same for whole numbers and decimals} -body {
    set option [dict create kit ihp-sg13g2 limits signoff/lna.limits.toml tables sized folder [file join $scratch runs] jobs 1]
    set whole [yucla::size::context [dict merge $option [list design $whole_design]]]
    set decimal [yucla::size::context [dict merge $option [list design $decimal_design]]]
    set differ [lmap key {fc band coarse mu_points mu_range window spiral_limits l3_least mim_limits bias} {
        expr {[dict get $whole $key] eq [dict get $decimal $key] ? [continue] : $key}
    }]
    set candidate {nx 10 density 12.354 ic 7.783}
    set fixed_whole [yucla::size::fixed $whole $candidate]
    set fixed_decimal [yucla::size::fixed $decimal $candidate]
    lappend differ {*}[lmap key [dict keys $fixed_whole] {
        expr {[dict get $fixed_whole $key] eq [dict get $fixed_decimal $key] ? [continue] : "fixed $key"}
    }]
    list $differ [expr {[yucla::size::sized_text $fixed_whole x] eq [yucla::size::sized_text $fixed_decimal x]}]
} -result {{} 1}

test integer-design-counts {a count written with a fraction or a decimal point fails with its line} -body {
    lmap {key value} {q2_nx 6.0 feed_metal 7.5 spiral_turns_max 2e0} {
        catch {yucla::design::read [respell designs/lna.tcl [file join $scratch count_$key.tcl] whole {} [list $key $value]]} message
        set message
    }
} -match regexp -result {^\{yucla: \S+count_q2_nx.tcl:\d+: q2_nx is '6.0', not a whole number\} \{yucla: \S+:\d+: feed_metal is '7.5', not a whole number\} \{yucla: \S+:\d+: spiral_turns_max is '2e0', not a whole number\}$}

test integer-design-notation {a value in hexadecimal or an infinite one fails} -body {
    lmap {key value} {band_low_ghz 0x16 s21_min_db Inf} {
        catch {yucla::design::read [respell designs/lna.tcl [file join $scratch notation_$key.tcl] whole {} [list $key $value]]} message
        set message
    }
} -match regexp -result {^\{yucla: \S+:\d+: band_low_ghz is '0x16', not a number\} \{yucla: \S+:\d+: s21_min_db is 'Inf', not a number\}$}

# sized-design reader

test integer-sized-read {the sized design reads to the same values with whole numbers and with decimals} -body {
    set whole [yucla::netlist::read_sized sized/lna.tcl]
    set decimal [yucla::netlist::read_sized $decimal_sized]
    lmap key [dict keys $whole] {
        expr {[dict get $whole $key] eq [dict get $decimal $key] ? [continue] : $key}
    }
} -result {}

test integer-sized-netlist {the core written from decimals equals the committed netlists} -body {
    set sized [yucla::netlist::read_sized $decimal_sized]
    set command "bin/yucla netlist sized/lna.tcl"
    list [expr {[yucla::netlist::core $sized [dict get $sized spiral_feed] $command] eq [read_file netlist/lna_core.spice]}] \
        [expr {[yucla::netlist::core $sized [dict get $sized spiral_feed] $command klvs] eq [read_file netlist/lna_core.klvs.spice]}]
} -result {1 1}

test integer-sized-counts {a count of the sized design with a fraction or a decimal point fails} -body {
    lmap {key value} {l1_nr 2.5 vb1_decouple_count 2.0 q1_nx 10.5} {
        catch {yucla::netlist::read_sized [respell sized/lna.tcl [file join $scratch sized_$key.tcl] whole {} [list $key $value]]} message
        set message
    }
} -match regexp -result {^\{yucla: \S+:\d+: l1_nr is '2.5', not a whole number\} \{yucla: \S+:\d+: vb1_decouple_count is '2.0', not a whole number\} \{yucla: \S+:\d+: q1_nx is '10.5', not a whole number\}$}

test integer-sized-garbled {a value of the sized design that is no decimal number fails with its line} -body {
    lmap {key value} {c1_side 3.37x rd_ohm 0x331} {
        catch {yucla::netlist::read_sized [respell sized/lna.tcl [file join $scratch garbled_$key.tcl] whole {} [list $key $value]]} message
        set message
    }
} -match regexp -result {^\{yucla: \S+:\d+: c1_side is '3.37x', not a number\} \{yucla: \S+:\d+: rd_ohm is '0x331', not a number\}$}

# -jobs of every command that runs ngspice, refused before any run

test integer-jobs {a count of parallel runs that is not a positive whole number fails and writes nothing} -body {
    set out [file join $scratch jobs]
    set results {}
    foreach jobs {1.5 0 two} {
        lappend results [lindex [yucla_exit $root characterise -jobs $jobs -out $out.table] 0] \
            [lindex [yucla_exit $root size -jobs $jobs -out $out.tcl -report $out.report] 0] \
            [lindex [yucla_exit $root netlist -jobs $jobs -out $out.spice -klvs $out.klvs.spice -predictions $out] 0] \
            [lindex [yucla_exit $root agree -jobs $jobs -corner tt] 0]
    }
    list $results [glob -nocomplain $out*] [lindex [yucla_exit $root agree -jobs 1.5] 1]
} -result {{2 2 2 2 2 2 2 2 2 2 2 2} {} {yucla: agree wants -jobs with a positive count, not '1.5'}}

cleanupTests
