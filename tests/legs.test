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
    list [llength $lines] [lindex $lines 0] [lindex $lines 5] [lindex $lines 9] [lindex $lines end-1]
} -result {16 {g_b0_us = 1.0000} {g_b5_us = 3.0000} {g_b9_us = 10.0000} {g_b14_us = 15.0000}}

# Binary bit conductances of the present fields on a 16 uS unit
proc binary_bits {} {
    set bits {}
    foreach {indices first count} $csb_code::fields {
        for {set i 0} {$i < $count} {incr i} {
            lappend bits [expr {16.0 * (1 << $i)}]
        }
    }
    return $bits
}

test weight-exact {exactly binary bits are 0 % off} -body {
    format %.3f [legs::weight_error_pct [binary_bits]]
} -result 0.000

test weight-known {a bit 3 % high reads 3 %, whatever its field} -body {
    set bits [binary_bits]
    lset bits 13 [expr {[lindex $bits 13] * 1.03}]
    format %.3f [legs::weight_error_pct $bits]
} -result 3.000

test weight-worst-first {a 2.5 % low bit early outweighs a 1 % high bit late} -body {
    set bits [binary_bits]
    lset bits 1 [expr {[lindex $bits 1] * 0.975}]
    lset bits 14 [expr {[lindex $bits 14] * 1.01}]
    format %.3f [legs::weight_error_pct $bits]
} -result 2.500

test weight-worst-last {a 2.5 % low bit late outweighs a 1 % high bit early} -body {
    set bits [binary_bits]
    lset bits 1 [expr {[lindex $bits 1] * 1.01}]
    lset bits 14 [expr {[lindex $bits 14] * 0.975}]
    format %.3f [legs::weight_error_pct $bits]
} -result 2.500

test weight-unit-high {a high bit 0 moves every other bit off its weight} -body {
    set bits [binary_bits]
    lset bits 0 [expr {[lindex $bits 0] * 1.05}]
    format %.3f [legs::weight_error_pct $bits]
} -result 4.762

test weight-count {a list one bit short fails} -body {
    legs::weight_error_pct [lrange [binary_bits] 1 end]
} -returnCodes error -match glob -result {expected * bit conductances, not *}

test main-weight {the command prints the weight error after the bits} -body {
    set files {}
    set bit 0
    foreach g [binary_bits] {
        lappend files [write_bit w$bit.dat [expr {-1e-6 * $g * ($bit in [legs::shared_bits] ? 2 : 1)}]]
        incr bit
    }
    lindex [split [run_main $files] \n] end
} -result {weight_error_pct = 0.000}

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
