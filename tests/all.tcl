# Runs every tests/*.test file and exits non-zero on any failure.
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -singleproc 1 {*}$argv

set failed 0
set passed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    upvar #0 failed failed passed passed
    incr failed $numTests(Failed)
    incr passed $numTests(Passed)
}
tcltest::runAllTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
