# Runs every tests/*.test file and closes with one count line.
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
file mkdir build/tests
set record build/tests/tcltest.out
file delete $record

tcltest::configure -testdir $here -singleproc 1 -file *.test -outfile $record {*}$argv
tcltest::runAllTests
close [tcltest::outputChannel]

# In a whole run a skipped test counts as failed, because a test that cannot run is no pass.
set channel [open $record r]
set text [read $channel]
close $channel
puts -nonewline $text
set counts [regexp -all -inline {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text]
if {[llength $counts] > 0} {
    lassign [lrange $counts end-4 end] -> total passed skipped failed
    if {[llength $argv] == 0} {
        incr failed $skipped
    }
} else {
    puts "tests/run.tcl: tcltest printed no summary"
    set passed 0
    set failed 1
}
if {[regexp {Test files exiting with errors:} $text]} {
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
