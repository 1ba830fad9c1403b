# Valdra unit tests

package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 0 {*}$argv

# Keep the totals, because runAllTests resets them after printing
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    variable failFiles
    set ::summary [list $numTests(Total) $numTests(Passed) $numTests(Skipped) $numTests(Failed) [llength $failFiles]]
}

runAllTests

lassign $::summary total passed skipped failed broken
puts "$passed passed, $failed failed, $skipped skipped"

# A skipped test counts as a failure, since a missing tool must never pass quietly
if {$total == 0 || $failed > 0 || $skipped > 0 || $broken > 0} {
    exit 1
}
exit 0
