# quellgen test runner
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [file join $root build tests]
file mkdir $scratch
set report [file join $scratch tcltest.out]
file delete $report

# run the suites named on the command line, or every one
configure -testdir $here -tmpdir $scratch -singleproc 1 -verbose {start pass error} -outfile $report
if {[llength $argv]} {
    configure -file [lmap f $argv {file tail $f}]
}
proc ::tcltest::exit args {}
runAllTests
close [outputChannel]

# echo the report and close with the totals
set fh [open $report]
set text [read $fh]
close $fh
puts -nonewline $text
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failed]} {
    puts "tests: no totals in $report"
    exit 2
}
# a suite that stopped part way counts as a failure
if {[regexp {Test files exiting with errors|Error in test file} $text]} {
    incr failed
}
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0 || $skipped > 0 || $total == 0}]
