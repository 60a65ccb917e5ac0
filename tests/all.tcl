# khotile test runner
package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. build tests]
configure -testdir $here -tmpdir [file normalize [file join $here .. build tests]] -file *.test -singleproc 1 -verbose e

# Keep the running totals and the files that ran to their end, since
# runAllTests always exits 0, even after a test file's error
set ::failed_total 0
set ::passed_total 0
set ::finished {}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed_total [expr {max($::passed_total, $numTests(Passed))}]
    set ::failed_total [expr {max($::failed_total, $numTests(Failed))}]
    set script [file tail [info script]]
    if {[string match *.test $script]} {lappend ::finished $script}
}

runAllTests
set unfinished {}
foreach path [lsort [glob -directory $here *.test]] {
    if {[file tail $path] ni $::finished} {lappend unfinished [file tail $path]}
}
puts "$::passed_total passed, $::failed_total failed"
if {[llength $unfinished]} {
    puts "test files that stopped before their end: [join $unfinished {, }]"
}
exit [expr {$::failed_total > 0 || $::passed_total == 0 || [llength $unfinished] > 0}]
