# khotile test runner
package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. build tests]
configure -testdir $here -tmpdir [file normalize [file join $here .. build tests]] -file *.test -singleproc 1 -verbose e

# Keep the running totals, since runAllTests always exits 0
set ::failed_total 0
set ::passed_total 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed_total [expr {max($::passed_total, $numTests(Passed))}]
    set ::failed_total [expr {max($::failed_total, $numTests(Failed))}]
}

runAllTests
puts "$::passed_total passed, $::failed_total failed"
exit [expr {$::failed_total > 0 || $::passed_total == 0}]
