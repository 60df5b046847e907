package require tcltest 2.5
namespace import tcltest::*

set scratch [file join [pwd] build tests datasheet]
file delete -force $scratch
file mkdir $scratch
set good tests/cases/datasheet/good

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

# the generator on a run folder: its exit status, and its error or the page it wrote
proc figures {run {block bias}} {
    set out [file join $::scratch [file tail $run].rst]
    file delete $out
    if {[catch {exec tclsh doc/figures.tcl $block $out $run 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        return [list $status [string map {"\nchild process exited abnormally" ""} $output]]
    }
    list 0 [read_file $out]
}

# a copy of the good case with its report and figures edited by string maps
proc variant {name {report_map {}} {values_map {}}} {
    set run [file join $::scratch $name]
    write_file $run/report.json [string map $report_map [read_file $::good/report.json]]
    write_file $run/spec/values.csv [string map $values_map [read_file $::good/spec/values.csv]]
    return $run
}

# the cells of a page's tables, in order
proc cells {page} {
    set cells {}
    foreach {line cell} [regexp -all -inline -line {^   [* ] - (.*)$} $page] {
        lappend cells $cell
    }
    return $cells
}

test datasheet-committed {doc/bias_figures.rst equals the tables of the last signoff run of bias} -body {
    lassign [figures build/signoff/bias] status page
    if {$status != 0} {
        return $page
    }
    set same [expr {$page eq [read_file doc/bias_figures.rst]}]
    if {!$same} {
        puts "datasheet-committed: doc/bias_figures.rst differs from the run, see [file join $scratch bias.rst], make datasheet rebuilds it"
    }
    return $same
} -result 1

test datasheet-good {the hand-made run gives the tables rounded as the layout says} -body {
    lassign [figures $good] status page
    list $status [regexp {signoff 1\.6c, SIGNOFF PASS\) on the extracted netlist, whose wiring adds 600\.0 fF in mirror\.} $page] [cells $page]
} -result {0 1 {corner {IB1 (uA)} {against tt} {settle (ns)} {power-down, VDD12 only (uA)} {stress peak (V)} {stress settled (V)} {start-up at 100 ns (%)} {start-up to half current (us)} {KICK after release (V)} {NTAIL - NGATE (mV)} tt 800.0 0 50.0 0.021 1.230 1.200 100.2 0.039 1.231 -1.0 slow_hot 760.0 {-5.0 %} 70.1 0.067 1.169 1.140 99.9 0.046 1.166 4.6 fast_cold 844.0 {+5.5 %} 40.0 0.0034 1.290 1.260 99.7 0.032 1.298 -1.3 figure corner samples value {IB1 sigma/mean} tt 5 {1.23 %} {IB1 least (uA)} tt 5 781.3 {IB1 greatest (uA)} tt 5 812.3}}

test datasheet-open {a run that ends open goes in, and says so} -body {
    lassign [figures [variant open {{"PASS"} {"OPEN"}}]] status page
    list $status [regexp {SIGNOFF OPEN} $page]
} -result {0 1}

test datasheet-fail {a run that failed does not go in} -body {
    figures [variant fail {{"PASS"} {"FAIL"}}]
} -match glob -result {1 {figures: the run in * ended in SIGNOFF FAIL, *}}

test datasheet-partial {a run with --only does not go in} -body {
    figures [variant partial {{"PASS"} {"PARTIAL"}}]
} -match glob -result {1 {figures: the run in * ended in SIGNOFF PARTIAL, *}}

test datasheet-no-report {a run folder without report.json fails} -body {
    set run [variant no_report]
    file delete $run/report.json
    figures $run
} -match glob -result {1 {figures: there is no */no_report/report.json, *}}

test datasheet-no-values {a run folder without spec/values.csv fails} -body {
    set run [variant no_values]
    file delete $run/spec/values.csv
    figures $run
} -match glob -result {1 {figures: there is no */no_values/spec/values.csv, *}}

test datasheet-garbled-report {a report that is no JSON fails} -body {
    set run [variant garbled_report]
    write_file $run/report.json "SIGNOFF PASS\n"
    figures $run
} -match glob -result {1 {figures: */garbled_report/report.json is no JSON report: *}}

test datasheet-garbled-figure {a figure that is no number fails} -body {
    figures [variant garbled_figure {} {settle,slow_hot,70.06 settle,slow_hot,7O.06}]
} -match glob -result {1 {figures: the figure of row settle at 'slow_hot' is '7O.06', not a number}}

test datasheet-nan-figure {a figure of nan fails} -body {
    figures [variant nan_figure {} {pdown,tt,0.0214 pdown,tt,nan}]
} -match glob -result {1 {figures: the figure of row pdown at 'tt' is 'nan', not a number}}

test datasheet-missing-row {a row that the datasheet shows and the run lacks fails} -body {
    set values {}
    foreach line [split [read_file $good/spec/values.csv] \n] {
        if {![string match pdown,* $line]} {
            lappend values $line
        }
    }
    set run [variant missing_row {{"spec.pdown": 0.0671,} {}}]
    write_file $run/spec/values.csv [join $values \n]
    figures $run
} -match glob -result {1 {figures: the run in * has no figure for row pdown, which the datasheet of bias shows}}

test datasheet-missing-corner {a corner row without one of the corners fails} -body {
    figures [variant missing_corner {} {pdown,fast_cold,0.00336,uA,layout\n ""}]
} -result {1 {figures: row pdown has no figure at fast_cold}}

test datasheet-other-run {a report whose figure is none of the row's values is from another run} -body {
    figures [variant other_run {{"spec.settle": 70.06} {"spec.settle": 71.0}}]
} -match glob -result {1 {figures: spec.settle = 71.0 in * is none of row settle's figures in *}}

test datasheet-other-block {the report of another block fails} -body {
    figures [variant other_block {{"name": "bias"} {"name": "lna"}}]
} -match glob -result {1 {figures: * is the run of 'lna', not of bias}}

test datasheet-no-layout {a block without a table layout fails} -body {
    figures $good nokit
} -result {1 {figures: no table layout for block 'nokit'}}

test datasheet-unknown-place {a figure at a place that is no corner, sample or statistic fails} -body {
    figures [variant unknown_place {} {ib1,tt,800.04 {ib1,"tt, vdd=1.14",800.04}}]
} -result {1 {figures: row ib1 has a figure at 'tt, vdd=1.14', which is neither a corner, a sample nor a statistic}}

test datasheet-sample-order {least and greatest of the samples do not depend on their order} -body {
    set values [split [string trimright [read_file $good/spec/values.csv] \n] \n]
    set samples [lsearch -all -inline $values {ib1_samples,*}]
    set others [lsearch -all -inline -not $values {ib1_samples,*}]
    set run [variant reversed]
    write_file $run/spec/values.csv [join [concat $others [lreverse $samples]] \n]\n
    set forward [cells [lindex [figures $good] 1]]
    lassign [figures $run] status page
    list $status [lindex $samples 0] [expr {[cells $page] eq $forward}] [lrange [cells $page] end-7 end]
} -result {0 {ib1_samples,tt sample 1,790.2,uA,layout} 1 {{IB1 least (uA)} tt 5 781.3 {IB1 greatest (uA)} tt 5 812.3}}

test datasheet-new-row {a row of the run that the layout does not name gets a column with four digits} -body {
    set run [variant new_row {{"spec.ib1":} {"spec.iq": 1.23456, "spec.ib1":}} \
        {ib1,tt {iq,tt,1.23456,mA,layout
iq,slow_hot,1.1,mA,layout
iq,fast_cold,1.3,mA,layout
ib1,tt}}]
    lassign [figures $run] status page
    list $status [lrange [cells $page] 0 11] [lrange [cells $page] 12 23]
} -result {0 {corner {IB1 (uA)} {against tt} {settle (ns)} {power-down, VDD12 only (uA)} {stress peak (V)} {stress settled (V)} {start-up at 100 ns (%)} {start-up to half current (us)} {KICK after release (V)} {NTAIL - NGATE (mV)} {iq (mA)}} {tt 800.0 0 50.0 0.021 1.230 1.200 100.2 0.039 1.231 -1.0 1.235}}

cleanupTests
