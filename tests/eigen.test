package require tcltest
namespace import ::tcltest::*

set tool [file join [file dirname [file normalize [info script]]] .. tools eigen.tcl]
source $tool

set scratch [file join [file dirname [file normalize [info script]]] .. build tests eigen_cases]
file mkdir $scratch

# SYNTHETIC TABLES

# One AC point. Node p carries mode k at 0.2 V and 30 degrees, plus a leak
# into mode 2 that draws leak_ms, and each mode draws its admittance in mS.
proc write_table {name k y_ms {leak_ms {0.0 0.0}}} {
    set pi [expr {acos(-1.0)}]
    set currents {}
    set voltages {}
    for {set p 0} {$p < 8} {incr p} {
        set v [complex::multiply {0.2 0.0} [list [expr {cos($k * $p * $pi / 4 + $pi / 6)}] [expr {sin($k * $p * $pi / 4 + $pi / 6)}]]]
        set w [complex::multiply {0.05 0.0} [list [expr {cos(2 * $p * $pi / 4)}] [expr {sin(2 * $p * $pi / 4)}]]]
        set i [complex::add [complex::multiply $v [lmap x $y_ms {expr {$x / 1000.0}}]] \
                            [complex::multiply $w [lmap x $leak_ms {expr {$x / 1000.0}}]]]
        lappend voltages [complex::add $v $w]
        lappend currents $i
    }
    set path [file join $::scratch $name]
    set handle [open $path w]
    set header frequency
    set row 5e6
    for {set p 0} {$p < 8} {incr p} {
        append header " i(vsense$p) i(vsense$p)"
        append row [format " %.12e %.12e" {*}[lindex $currents $p]]
    }
    for {set p 0} {$p < 8} {incr p} {
        append header " v(bx$p) v(bx$p)"
        append row [format " %.12e %.12e" {*}[lindex $voltages $p]]
    }
    puts $handle $header
    puts $handle $row
    close $handle
    return $path
}

proc read_one {path} {
    return [table::read $path 1]
}

proc formatted {pairs} {
    set result {}
    foreach {name value} $pairs {
        lappend result $name [format %.4f $value]
    }
    return $result
}

# KNOWN ANSWERS

test admittance-mode1 {Y_B,1 of 0.5 - 0.2j mS is found under a leak into mode 2} -body {
    set y [eigen::admittance [read_one [write_table m1.dat 1 {0.5 -0.2} {3.0 1.0}]] 1]
    lmap x $y {format %.4f [expr {$x * 1e3}]}
} -result {0.5000 -0.2000}

test admittance-mode3 {Y_B,3 of 2.5 + 0.1j mS is found in mode 3} -body {
    set y [eigen::admittance [read_one [write_table m3.dat 3 {2.5 0.1} {3.0 1.0}]] 3]
    lmap x $y {format %.4f [expr {$x * 1e3}]}
} -result {2.5000 0.1000}

test figures-known {every figure from three known tables} -body {
    set mode1 [read_one [write_table f1.dat 1 {0.5 -0.2}]]
    set mode3 [read_one [write_table f3.dat 3 {2.5 0.1}]]
    set check [read_one [write_table fs.dat 1 {0.4 -0.05}]]
    formatted [eigen::figures $mode1 $mode3 $check]
} -result {yb1_re_ms 0.5000 yb1_im_ms -0.2000 yb3_re_ms 2.5000 yb3_im_ms 0.1000 h3_ratio 5.0000 h3_magnitude 4.6461 sign_yb1_im_ms -0.0500 sign_im_yb1 -1.0000}

test figures-ratio-order {h3_ratio is Re(Y_B,3) over Re(Y_B,1), not the inverse} -body {
    set mode1 [read_one [write_table r1.dat 1 {2.0 0.0}]]
    set mode3 [read_one [write_table r3.dat 3 {0.5 0.0}]]
    set check [read_one [write_table rs.dat 1 {0.4 -0.05}]]
    format %.4f [dict get [eigen::figures $mode1 $mode3 $check] h3_ratio]
} -result 0.2500

test figures-magnitude {the magnitude of Y_B,3 / Y_B,1 of the built H3 = 5 code is 3.84 where h3_ratio is 5.18} -body {
    set mode1 [read_one [write_table b1.dat 1 {2.99 -2.81}]]
    set mode3 [read_one [write_table b3.dat 3 {15.5 2.8}]]
    set check [read_one [write_table bs.dat 1 {0.4 -0.05}]]
    set figures [eigen::figures $mode1 $mode3 $check]
    list [format %.2f [dict get $figures h3_ratio]] [format %.2f [dict get $figures h3_magnitude]]
} -result {5.18 3.84}

test sign-capacitive {a capacitive Y_B,1 reads +1} -body {
    set mode1 [read_one [write_table c1.dat 1 {0.5 -0.2}]]
    set mode3 [read_one [write_table c3.dat 3 {2.5 0.1}]]
    set check [read_one [write_table cs.dat 1 {0.4 0.05}]]
    dict get [eigen::figures $mode1 $mode3 $check] sign_im_yb1
} -result 1

test sign-none {a real Y_B,1 reads 0, which no row accepts as a match} -body {
    eigen::sign {0.4e-3 0.0}
} -result 0

# BROKEN INPUTS

test wrong-mode {a table of mode 3 read as mode 1 fails} -body {
    eigen::admittance [read_one [write_table wrong.dat 3 {2.5 0.1}]] 1
} -returnCodes error -result {the nodes carry no mode 1}

test missing-node {a table without node 7 fails} -body {
    set path [file join $scratch seven.dat]
    set handle [open $path w]
    puts $handle "frequency i(vsense0) i(vsense0) v(bx0) v(bx0)\n5e6 1e-4 0 0.2 0"
    close $handle
    eigen::admittance [read_one $path] 1
} -returnCodes error -result {table has no column i(vsense1).re}

test command-line-missing {the command fails when a table is missing} -body {
    exec tclsh $tool [write_table a.dat 1 {0.5 -0.2}] [write_table b.dat 3 {2.5 0.1}] [file join $scratch absent.dat]
} -returnCodes error -match glob -result {*no table at*}

test command-line-garbled {the command fails on a garbled table} -body {
    set path [file join $scratch garbled.dat]
    set handle [open $path w]
    puts $handle "frequency i(vsense0) i(vsense0)\n5e6 1e-4 -nan"
    close $handle
    exec tclsh $tool [write_table g1.dat 1 {0.5 -0.2}] [write_table g3.dat 3 {2.5 0.1}] $path
} -returnCodes error -match glob -result {*is not a number}

test command-line-prints {the command prints the eight figures by name} -body {
    exec tclsh $tool [write_table p1.dat 1 {0.5 -0.2}] [write_table p3.dat 3 {2.5 0.1}] [write_table ps.dat 1 {0.4 -0.05}]
} -result "yb1_re_ms = 0.5\nyb1_im_ms = -0.2\nyb3_re_ms = 2.5\nyb3_im_ms = 0.1\nh3_ratio = 5\nh3_magnitude = 4.6461\nsign_yb1_im_ms = -0.05\nsign_im_yb1 = -1"

cleanupTests
