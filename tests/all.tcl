package require tcltest 2.5
namespace import tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::failed $numTests(Failed)
}
runAllTests
if {$failed} {
    puts "tcl tests failed: $failed"
    exit 1
}
