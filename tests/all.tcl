#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}
foreach suite [lsort [glob -directory $here *.test]] {
    set name [file tail $suite]
    if {[catch {exec tclsh $suite 2>@1} output]} {
        # tcltest exits 0 on failures; an error here means the suite died
        puts $output
        lappend broken $name
        continue
    }
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        lappend broken $name
        continue
    }
    if {$skipped} {
        lappend broken "$name skipped $skipped"
    }
    incr passed $ok
    incr failed $bad
}
foreach name $broken {
    puts "tests: $name did not run to its summary"
    incr failed
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
