# Runs every tcltest file here and exits non-zero on any failure

package require tcltest

set totals [dict create Passed 0 Failed 0 Skipped 0]
proc ::tcltest::cleanupTestsHook {} {
    foreach name {Passed Failed Skipped} {
        dict incr ::totals $name $::tcltest::numTests($name)
    }
}

set files [lsort [glob -directory [file dirname [file normalize [info script]]] *.test]]
if {![llength $files]} {
    puts "tcltest: no test files"
    exit 1
}
foreach file $files {
    source $file
}

lassign [lmap name {Passed Failed Skipped} {dict get $totals $name}] passed failed skipped
puts "tcltest: $passed passed, $failed failed, $skipped skipped"
if {$failed > 0 || $passed == 0} {
    exit 1
}
