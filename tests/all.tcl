#!/usr/bin/env tclsh
# Run every tests/*.test file and summarize

package require tcltest 2.5
namespace import tcltest::*
configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# The totals are reset once printed, so they are copied out of the hook.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [array get numTests]
}

set failed [runAllTests]
set summary "[dict get $totals Passed] passed, [dict get $totals Failed] failed"
if {[dict get $totals Skipped]} {
    append summary ", [dict get $totals Skipped] skipped"
}
puts $summary
exit [expr {$failed || [dict get $totals Failed] ? 1 : 0}]
