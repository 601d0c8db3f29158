package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set tool [file join $here .. tools legs.tcl]
source $tool

set scratch [file join $here .. build tests legs_cases]
file mkdir $scratch

# SYNTHETIC TABLES

# One-point AC table of the current that vout delivers, as wrdata writes it
proc write_bit {name current} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle "frequency i(vout) i(vout)"
    puts $handle [format "1.000000e+03 %.12e %.12e" $current 1e-12]
    close $handle
    return $path
}

proc run_main {files} {
    return [exec tclsh $::tool {*}$files]
}

# KNOWN ANSWERS

test bit-known {16 uA drawn from out at 1 V is 16 uS} -body {
    format %.4f [legs::conductance_us [table::read [write_bit b.dat -16e-6] 1] 1]
} -result 16.0000

test bit-shared {a bit on two legs gives half its current per leg} -body {
    format %.4f [legs::conductance_us [table::read [write_bit b.dat -32e-6] 1] 2]
} -result 16.0000

test shared-bits {the bits of legs 3 and 5 are the shared ones} -body {
    legs::shared_bits
} -result {5 6 7 8}

test main-order {every bit is printed in order, shared bits halved} -body {
    set files {}
    for {set bit 0} {$bit < [csb_code::bit_count]} {incr bit} {
        lappend files [write_bit b$bit.dat [expr {-1e-6 * ($bit + 1)}]]
    }
    set lines [split [run_main $files] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 5] [lindex $lines 9] [lindex $lines end]
} -result {15 {g_b0_us = 1.0000} {g_b5_us = 3.0000} {g_b9_us = 10.0000} {g_b14_us = 15.0000}}

# BROKEN INPUTS

test bit-sign {current into out, a swapped terminal, fails} -body {
    legs::conductance_us [table::read [write_bit b.dat 16e-6] 1] 1
} -returnCodes error -match glob -result {the bit draws no current from out (i = 1.6*e-05 A)}

test main-count {one table short fails} -body {
    run_main [lrange [glob -directory $scratch b*.dat] 0 3]
} -returnCodes error -match glob -result {legs: usage: legs.tcl*}

test bit-missing {a missing table fails} -body {
    table::read [file join $scratch none.dat] 1
} -returnCodes error -match glob -result {no table at *}

test bit-garbled {a garbled value fails} -body {
    set path [file join $scratch garbled.dat]
    set handle [open $path w]
    puts $handle "frequency i(vout) i(vout)\n1.0e+03 -1.6e-05 nan"
    close $handle
    legs::conductance_us [table::read $path 1] 1
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
