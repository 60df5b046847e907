#!/usr/bin/env tclsh
# Datasheet tables from a block's last signoff run: tclsh doc/figures.tcl BLOCK OUT ?RUN?
package require json
package require csv

# Layout of each block's tables, by signoff row, in the order of the columns. Every row named
# here must be in the run. A row of the run that is not named here gets a column or a line of its
# own, headed by its name, with four significant digits.
set layouts {
    bias {
        ib1         {label IB1 digits 1 against tt}
        settle      {label settle digits 1}
        pdown       {label "power-down, VDD12 only" significant 2}
        stress_peak {label "stress peak" digits 3}
        stress_settled {label "stress settled" digits 3}
        startup     {label "start-up at 100 ns" digits 1}
        start_time  {label "start-up to half current" significant 2}
        kick_peak   {label "KICK after release" digits 3}
        drain       {label "NTAIL - NGATE" digits 1}
        spread      {label "IB1 sigma/mean" percent 2}
        ib1_samples {label IB1 digits 1}
    }
}

proc fail {message} {
    puts stderr "figures: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "there is no $path, so the block has no signoff run to take figures from"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc number {text what} {
    if {![regexp {^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$} $text]} {
        fail "$what is '$text', not a number"
    }
    return $text
}

# value as the layout entry asks
proc show {entry value} {
    if {[dict exists $entry digits]} {
        return [format %.[dict get $entry digits]f $value]
    }
    if {[dict exists $entry percent]} {
        return "[format %.[dict get $entry percent]f [expr {$value * 100}]] %"
    }
    set significant [expr {[dict exists $entry significant] ? [dict get $entry significant] : 4}]
    set places [expr {$significant - 1}]
    if {$value != 0} {
        set places [expr {max(0, $significant - 1 - int(floor(log10(abs($value)))))}]
    }
    return [format %.${places}f $value]
}

proc heading {entry unit} {
    set text [dict get $entry label]
    if {[dict get $entry netlist] ne "layout"} {
        append text ", [dict get $entry netlist]"
    }
    if {$unit ne "" && ![dict exists $entry percent]} {
        append text " ($unit)"
    }
    return $text
}

proc list_table {caption header lines} {
    set text ".. list-table:: $caption\n   :header-rows: 1\n\n"
    foreach line [linsert $lines 0 $header] {
        set mark *
        foreach cell $line {
            append text "   $mark - $cell\n"
            set mark " "
        }
    }
    return $text
}

lassign $argv block out run
if {[llength $argv] < 2 || [llength $argv] > 3} {
    fail "usage: tclsh doc/figures.tcl BLOCK OUT ?RUN?"
}
if {![dict exists $layouts $block]} {
    fail "no table layout for block '$block'"
}
if {$run eq ""} {
    set run build/signoff/$block
}
set layout [dict get $layouts $block]
set report_path $run/report.json
set values_path $run/spec/values.csv

# the run
if {[catch {json::json2dict [read_text $report_path]} report]} {
    fail "$report_path is no JSON report: $report"
}
foreach key {version name verdict figures} {
    if {![dict exists $report $key]} {
        fail "$report_path has no $key"
    }
}
if {[dict get $report name] ne $block} {
    fail "$report_path is the run of '[dict get $report name]', not of $block"
}
set verdict [dict get $report verdict]
if {$verdict ni {PASS OPEN}} {
    fail "the run in $run ended in SIGNOFF $verdict, and only a PASS or OPEN run goes into a datasheet"
}
set figures [dict get $report figures]

# figures, by row and place
set lines [split [string trimright [read_text $values_path] \n] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "$values_path does not begin with the header row,where,value,unit,netlist"
}
set rows [dict create]
foreach line [lrange $lines 1 end] {
    set fields [csv::split $line]
    if {[llength $fields] != 5} {
        fail "$values_path has a line of [llength $fields] fields: $line"
    }
    lassign $fields row where value unit netlist
    number $value "the figure of row $row at '$where'"
    if {[dict exists $rows $row places $where]} {
        fail "$values_path gives row $row at '$where' twice"
    }
    if {[dict exists $rows $row] && [dict get $rows $row unit] ne $unit} {
        fail "$values_path gives row $row in both [dict get $rows $row unit] and $unit"
    }
    dict set rows $row places $where $value
    dict set rows $row unit $unit
    dict lappend rows $row netlists $netlist
}
if {[dict size $rows] == 0} {
    fail "$values_path holds no figure"
}

# values.csv and report.json must come from the same run
dict for {name figure} $figures {
    if {![regexp {^spec\.(.+)$} $name -> row]} {
        continue
    }
    set figure [number $figure "$name in $report_path"]
    if {![dict exists $rows $row]} {
        fail "$report_path has $name, but $values_path has no row $row"
    }
    set found 0
    foreach value [dict values [dict get $rows $row places]] {
        if {abs($value - $figure) <= 1e-9 * abs($figure)} {
            set found 1
        }
    }
    if {!$found} {
        fail "$name = $figure in $report_path is none of row $row's figures in $values_path"
    }
}
foreach row [dict keys $rows] {
    if {![dict exists $figures spec.$row]} {
        fail "$values_path has row $row, but $report_path has no figure spec.$row"
    }
}

# rows of the layout first, then the run's other rows in its order
foreach row [dict keys $layout] {
    if {![dict exists $rows $row]} {
        fail "the run in $run has no figure for row $row, which the datasheet of $block shows"
    }
}
set order [dict keys $layout]
foreach row [dict keys $rows] {
    if {$row ni $order} {
        lappend order $row
        dict set layout $row [dict create label $row]
    }
}

# sort the rows into corner rows, statistics and samples
set corners {}
set corner_rows {}
set statistics {}
set samples [dict create]
foreach row $order {
    set entry [dict get $layout $row]
    set netlists [lsort -unique [dict get $rows $row netlists]]
    if {[llength $netlists] != 1} {
        fail "row $row ran on more than one netlist: [join $netlists {, }]"
    }
    dict set entry netlist [lindex $netlists 0]
    dict set layout $row $entry
    set kind ""
    dict for {where value} [dict get $rows $row places] {
        if {[regexp {^\w+$} $where]} {
            set place corner
            if {$where ni $corners} {
                lappend corners $where
            }
        } elseif {[regexp {^(\w+), (\S+) of (\d+) samples$} $where -> corner statistic count]} {
            set place statistic
            lappend statistics [list $row $corner $statistic $count $value]
        } elseif {[regexp {^(\w+) sample \d+$} $where -> corner]} {
            set place sample
            dict lappend samples [list $row $corner] $value
        } else {
            fail "row $row has a figure at '$where', which is neither a corner, a sample nor a statistic"
        }
        if {$kind ne "" && $kind ne $place} {
            fail "row $row mixes figures by $kind and by $place"
        }
        set kind $place
    }
    if {$kind eq "corner"} {
        lappend corner_rows $row
    }
}

# corner table
set header corner
foreach row $corner_rows {
    set entry [dict get $layout $row]
    lappend header [heading $entry [dict get $rows $row unit]]
    if {[dict exists $entry against]} {
        lappend header "against [dict get $entry against]"
    }
}
set table_lines {}
foreach corner $corners {
    set line [list $corner]
    foreach row $corner_rows {
        set entry [dict get $layout $row]
        set places [dict get $rows $row places]
        if {![dict exists $places $corner]} {
            fail "row $row has no figure at $corner"
        }
        set value [dict get $places $corner]
        lappend line [show $entry $value]
        if {[dict exists $entry against]} {
            set reference [dict get $entry against]
            if {![dict exists $places $reference]} {
                fail "row $row has no figure at $reference to compare the corners with"
            }
            set base [dict get $places $reference]
            if {$base == 0} {
                fail "row $row is zero at $reference, so the corners cannot be compared with it"
            }
            set change [format %+.1f [expr {($value / $base - 1) * 100}]]
            if {$corner eq $reference} {
                lappend line 0
            } elseif {$change eq "-0.0"} {
                lappend line "+0.0 %"
            } else {
                lappend line "$change %"
            }
        }
    }
    lappend table_lines $line
}

# mismatch table
set mismatch_lines {}
foreach statistic $statistics {
    lassign $statistic row corner name count value
    set entry [dict get $layout $row]
    lappend mismatch_lines [list [heading $entry [dict get $rows $row unit]] $corner $count [show $entry $value]]
}
dict for {key values} $samples {
    lassign $key row corner
    set entry [dict get $layout $row]
    set sorted [lsort -real $values]
    foreach {end value} [list least [lindex $sorted 0] greatest [lindex $sorted end]] {
        dict set entry label "[dict get $layout $row label] $end"
        lappend mismatch_lines [list [heading $entry [dict get $rows $row unit]] $corner [llength $values] [show $entry $value]]
    }
}

# the page
set wiring {}
dict for {name figure} $figures {
    if {[regexp {^(\w+)\.wiring_fF$} $name -> cell]} {
        lappend wiring "[format %.1f [number $figure "$name in $report_path"]] fF in $cell"
    }
}
set text ".. Generated by doc/figures.tcl $block from $report_path and $values_path (make datasheet).\n\n"
append text "The tables below hold the figures of ``signoff run signoff/$block.toml``"
append text " (signoff [dict get $report version], SIGNOFF $verdict)"
if {[llength $wiring] > 0} {
    if {[llength $wiring] > 1} {
        set wiring [list "[join [lrange $wiring 0 end-1] {, }] and [lindex $wiring end]"]
    }
    append text " on the extracted netlist, whose wiring adds [lindex $wiring 0]"
}
append text ".\n"
if {[llength $corner_rows] > 0} {
    append text "\n[list_table "Figures at the corners" $header $table_lines]"
}
if {[llength $mismatch_lines] > 0} {
    append text "\n[list_table "Figures under mismatch, with signoff's fixed seeds" \
        {figure corner samples value} $mismatch_lines]"
}

set channel [open $out.new w]
puts -nonewline $channel $text
close $channel
file rename -force $out.new $out
