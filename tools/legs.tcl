#!/usr/bin/env tclsh

namespace eval legs {}

set here [file dirname [info script]]
source [file join $here table.tcl]
source [file join $here csb_code.tcl]

# Code bits that switch one resistor on each of two legs
proc legs::shared_bits {} {
    set result {}
    foreach {indices first count} $csb_code::fields {
        if {[llength $indices] > 1} {
            for {set i 0} {$i < $count} {incr i} {
                lappend result [expr {$first + $i}]
            }
        }
    }
    return $result
}

# Conductance per leg in uS of one bit, from the AC current that the out
# terminal delivers into the phase. A shared bit drives two legs at once.
proc legs::conductance_us {table legs_driven} {
    set current [lindex [table::column $table i(vout).re] 0]
    set g [expr {-1e6 * $current / $legs_driven}]
    if {$g <= 0} {
        error "the bit draws no current from out (i = $current A)"
    }
    return $g
}

# Worst departure in per cent of any bit from its binary weight within its
# field times bit 0, the assumption of the code table. Bit 0 of the word is
# the unit of every field.
proc legs::weight_error_pct {conductances} {
    if {[llength $conductances] != [csb_code::bit_count]} {
        error "expected [csb_code::bit_count] bit conductances, not [llength $conductances]"
    }
    set unit [lindex $conductances 0]
    set worst 0.0
    foreach {indices first count} $csb_code::fields {
        for {set i 0} {$i < $count} {incr i} {
            set g [lindex $conductances [expr {$first + $i}]]
            set error [expr {100.0 * abs($g / ($unit * (1 << $i)) - 1.0)}]
            set worst [expr {max($worst, $error)}]
        }
    }
    return $worst
}

# COMMAND LINE

# Tables from ngspice wrdata (wr_singlescale, wr_vecnames), one per bit, by
# default $SIGNOFF_DIR/csb_legs_bN.dat
proc legs::main {arguments} {
    set count [csb_code::bit_count]
    set files $arguments
    if {![llength $files] && [info exists ::env(SIGNOFF_DIR)]} {
        for {set bit 0} {$bit < $count} {incr bit} {
            lappend files [file join $::env(SIGNOFF_DIR) csb_legs_b$bit.dat]
        }
    }
    if {[llength $files] != $count} {
        error "usage: legs.tcl ?TABLE_B0 .. TABLE_B[expr {$count - 1}]?"
    }
    set shared [shared_bits]
    set bit 0
    set conductances {}
    foreach path $files {
        set driven [expr {$bit in $shared ? 2 : 1}]
        set g [conductance_us [table::read $path 1] $driven]
        puts [format "g_b%d_us = %.4f" $bit $g]
        lappend conductances $g
        incr bit
    }
    puts [format "weight_error_pct = %.3f" [weight_error_pct $conductances]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {legs::main $argv} message]} {
        puts stderr "legs: $message"
        exit 1
    }
}
