package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set tool [file join $tests .. tools emission.tcl]
set cases [file join $tests cases emission]
set scratch [file join $tests .. build tests emission_cases]
file mkdir $scratch
source $tool

# SYNTHETIC TABLES

# v(rf_in) as an offset plus tones given as {frequency peak_volts}, over
# periods LO periods from 20 ns on an uneven grid of 3 to 5 ps that ends
# exactly on the window
proc write_table {name tones {offset 0.0} {periods 1}} {
    set pi [expr {acos(-1.0)}]
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle "time v(rf_in)"
    set t0 20e-9
    set t1 [expr {$t0 + $periods * 5e-9}]
    set t $t0
    set step 0
    while {1} {
        set v $offset
        set phase 0.3
        foreach tone $tones {
            lassign $tone f amplitude
            set v [expr {$v + $amplitude * cos(2 * $pi * $f * ($t - $t0) + $phase)}]
            set phase [expr {$phase + 1.1}]
        }
        puts $handle [format "%.15e %.12e" $t $v]
        if {$t >= $t1} {
            break
        }
        incr step
        set t [expr {min($t1, $t + 1e-12 * (3 + $step % 3))}]
    }
    close $handle
    return $path
}

proc measure {path} {
    return [emission::lines [table::read $path]]
}

proc level {lines frequency} {
    foreach {m f value} $lines {
        if {abs($f - $frequency) < 1e3} {
            return $value
        }
    }
    error "no line at $frequency"
}

proc figures {path} {
    return [lmap value [emission::worst [measure $path]] {format %.1f $value}]
}

# KNOWN ANSWERS

test known-tone {a 10 mV tone at 1.6 GHz is -30 dBm into 50 ohm, within 0.1 dB} -body {
    set value [level [measure [write_table tone_1g6.dat {{1.6e9 10e-3}}]] 1.6e9]
    expr {abs($value + 30.0) < 0.1}
} -result 1

test known-double {twice the amplitude reads 6.02 dB more} -body {
    set lines [measure [write_table tone_1g6_double.dat {{1.6e9 20e-3}}]]
    set single [level [measure [write_table tone_1g6.dat {{1.6e9 10e-3}}]] 1.6e9]
    format %.2f [expr {[level $lines 1.6e9] - $single}]
} -result 6.02

test known-eight-periods {the bench's window of eight periods gives the same level} -body {
    format %.1f [level [measure [write_table tone_8_periods.dat {{1.6e9 10e-3}} 0.0 8]] 1.6e9]
} -result -30.0

test known-low {an 800 MHz tone sets the low figure and leaves the high one} -body {
    lassign [emission::worst [measure [write_table tone_0g8.dat {{0.8e9 10e-3}}]]] low high
    list [format %.1f $low] [expr {$high < -90}]
} -result {-30.0 1}

test known-high {a 3.2 GHz tone sets the high figure and leaves the low one} -body {
    lassign [emission::worst [measure [write_table tone_3g2.dat {{3.2e9 10e-3}}]]] low high
    list [expr {$low < -90}] [format %.1f $high]
} -result {1 -30.0}

test known-edges {the 1 GHz line counts as high, and the 6.4 GHz line is measured} -body {
    list [figures [write_table tone_1g0.dat {{1.0e9 10e-3} {0.2e9 1e-3}}]] \
         [figures [write_table tone_6g4.dat {{6.4e9 10e-3} {0.6e9 1e-3}}]]
} -result {{-50.0 -30.0} {-50.0 -30.0}}

test known-offset {a 0.3 V offset leaves every line where the tone alone puts it} -body {
    set bare [measure [write_table tone_1g6.dat {{1.6e9 10e-3}}]]
    set shifted [measure [write_table tone_1g6_offset.dat {{1.6e9 10e-3}} 0.3]]
    set moved {}
    foreach {m f value} $bare {m2 f2 value2} $shifted {
        if {abs($value2 - $value) > 0.01} {
            lappend moved [emission::name $m]
        }
    }
    list $moved [expr {[lindex [emission::worst $shifted] 0] < -90}]
} -result {{} 1}

test known-names {lines are named by frequency in GHz} -body {
    lmap m {1 4 5 8 16 32} {emission::name $m}
} -result {line_0g2_dbm line_0g8_dbm line_1g0_dbm line_1g6_dbm line_3g2_dbm line_6g4_dbm}

test known-print {the script prints both figures and all 32 lines} -body {
    set text [exec tclsh $tool [write_table tone_1g6.dat {{1.6e9 10e-3}}]]
    set lines [split $text \n]
    list [llength $lines] [string match "emission_low_dbm = -1*" [lindex $lines 0]] [lindex $lines 1] \
        [string match "line_0g2_dbm = -1*" [lindex $lines 2]] [lsearch -inline $lines line_1g6_dbm*] [string match "line_6g4_dbm = -1*" [lindex $lines end]]
} -result {34 1 {emission_high_dbm = -30.00} 1 {line_1g6_dbm = -30.00} 1}

# WORST IN BOTH ORDERS

test worst-first {the larger line is taken when it comes first in each band} -body {
    figures [write_table order_a.dat {{0.4e9 2e-3} {0.8e9 1e-3} {1.6e9 10e-3} {4.8e9 5e-3}}]
} -result {-44.0 -30.0}

test worst-last {the larger line is taken when it comes last in each band} -body {
    figures [write_table order_b.dat {{0.4e9 1e-3} {0.8e9 4e-3} {1.6e9 5e-3} {4.8e9 20e-3}}]
} -result {-38.0 -24.0}

# BAD INPUT

test bad-missing {a missing table fails} -body {
    emission::main [list [file join $cases absent.dat]]
} -returnCodes error -match glob -result {no table at *absent.dat}

test bad-missing-exit {the script exits non-zero on a missing table} -body {
    catch {exec tclsh $tool [file join $cases absent.dat]} message options
    list [dict get $options -code] [string match "*no table at*" $message]
} -result {1 1}

test bad-garbled {a garbled value fails} -body {
    emission::main [list [file join $cases garbled.dat]]
} -returnCodes error -match glob -result {*line 5: '8.O1e-04' is not a number}

test bad-window {a window of 1.1 LO periods fails} -body {
    emission::main [list [file join $cases not_whole.dat]]
} -returnCodes error -match glob -result {*holds 1.100000 LO periods, not a whole number}

test bad-coarse {a 50 ps step fails} -body {
    emission::main [list [file join $cases coarse.dat]]
} -returnCodes error -match glob -result {a step of 50 ps is too coarse*}

test bad-node {a table without v(rf_in) fails} -body {
    emission::main [list [file join $cases no_rf_in.dat]]
} -returnCodes error -result {table has no column v(rf_in)}

test bad-flat {an rf_in that never moves fails} -body {
    emission::main [list [write_table flat.dat {} 0.45]]
} -returnCodes error -result {v(rf_in) does not move over the window}

cleanupTests
