package require tcltest
namespace import ::tcltest::*

set tool [file join [file dirname [file normalize [info script]]] .. tools startup.tcl]
source $tool

set scratch [file join [file dirname [file normalize [info script]]] .. build tests startup_cases]
file mkdir $scratch

# SYNTHETIC TABLES

# Columns given as {name script}, each script evaluated with t set, from 0
# to t1 in 101 steps
proc write_table {name t1 columns} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle "time [join [dict keys $columns]]"
    set lambdas [lmap script [dict values $columns] {list t $script}]
    for {set i 0} {$i <= 100} {incr i} {
        set t [expr {$t1 * $i / 100.0}]
        set line [format %.12e $t]
        foreach lambda $lambdas {
            append line [format " %.9e" [apply $lambda $t]]
        }
        puts $handle $line
    }
    close $handle
    return $path
}

# Supply ramped to 1.8 V over the first half; every node starts at the supply
# and ends at 0.45 V plus its offset in offsets (mV)
proc write_baseband {name offsets {supply 1.8}} {
    set columns [dict create v(vdd) "expr {$supply * min(1.0, 2.0 * \$t / 20e-6)}"]
    foreach node $startup::nodes offset $offsets {
        set final [expr {$supply / 4.0 + $offset / 1000.0}]
        dict set columns v($node) "expr {$supply + ($final - $supply) * \$t / 20e-6}"
    }
    return [write_table $name 20e-6 $columns]
}

proc zeros {} {
    return [lrepeat 16 0.0]
}

proc formatted {values} {
    return [lmap value $values {format %.2f $value}]
}

# Two amplifiers whose outputs drift at 100 mV per us, so the level at 19.9 us
# differs from the last one by 10 mV
proc write_amplifier {name out1 out2 {t1 20e-6}} {
    set columns [dict create]
    foreach n {1 2} levels [list $out1 $out2] {
        lassign $levels positive negative reference
        dict set columns v(outp$n) "expr {$positive + 1e5 * (\$t - 19.9e-6)}"
        dict set columns v(outn$n) "expr {$negative + 1e5 * (\$t - 19.9e-6)}"
        dict set columns v(vcm$n) "return $reference"
    }
    return [write_table $name $t1 $columns]
}

# BASEBAND KNOWN ANSWERS

test baseband-settled {nodes at vdd/4 give no error} -body {
    formatted [startup::baseband [table::read [write_baseband settled.dat [zeros]]]]
} -result [lrepeat 16 0.00]

test baseband-offsets {offsets of both signs read as their size, each on its own node} -body {
    set offsets [lreplace [zeros] 0 0 20.0]
    set offsets [lreplace $offsets 15 15 -35.0]
    formatted [startup::baseband [table::read [write_baseband offsets.dat $offsets]]]
} -result [concat 20.00 [lrepeat 14 0.00] 35.00]

test baseband-quarter {the reference is a quarter of the supply at the end of the run} -body {
    formatted [lrange [startup::baseband [table::read [write_baseband low.dat [zeros] 1.62]]] 0 1]
} -result {0.00 0.00}

test baseband-dead-supply {a supply at 0 V fails} -body {
    startup::baseband [table::read [write_baseband dead.dat [zeros] 0.0]]
} -returnCodes error -match glob -result {the supply is at 0*}

# AMPLIFIER KNOWN ANSWERS

test amplifier-known {output common modes 10 mV above and 40 mV below vcm, read at 19.9 us} -body {
    set path [write_amplifier amp.dat {0.50 0.42 0.45} {0.30 0.52 0.45}]
    formatted [startup::amplifier [table::read $path]]
} -result {10.00 40.00}

test amplifier-order {the second amplifier is printed second} -body {
    set path [write_amplifier amp_swapped.dat {0.30 0.52 0.45} {0.50 0.42 0.45}]
    formatted [startup::amplifier [table::read $path]]
} -result {40.00 10.00}

test amplifier-own-reference {each amplifier is held to its own vcm} -body {
    set path [write_amplifier amp_ref.dat {0.50 0.40 0.45} {0.50 0.40 0.47}]
    formatted [startup::amplifier [table::read $path]]
} -result {0.00 20.00}

# BROKEN INPUTS

test amplifier-short-run {a run that ends before 19.9 us fails} -body {
    startup::amplifier [table::read [write_amplifier short.dat {0.5 0.4 0.45} {0.5 0.4 0.45} 19e-6]]
} -returnCodes error -match glob -result {data cover*}

test amplifier-no-outputs {a table without amplifier outputs fails} -body {
    set path [write_table none.dat 20e-6 [dict create v(vcm1) {return 0.45}]]
    startup::amplifier [table::read $path]
} -returnCodes error -result {table has no column v(outp1)}

test baseband-missing-node {a table without every node fails} -body {
    set path [write_table partial.dat 20e-6 [dict create v(vdd) {return 1.8} v(bo0) {return 0.45}]]
    startup::baseband [table::read $path]
} -returnCodes error -result {table has no column v(bo1)}

test command-line-missing {the command fails when a case has no table} -body {
    exec tclsh $tool baseband [write_baseband one.dat [zeros]] [file join $scratch absent.dat]
} -returnCodes error -match glob -result {*no table at*}

test command-line-garbled {the command fails on a garbled table} -body {
    set path [file join $scratch garbled.dat]
    set handle [open $path w]
    puts $handle "time v(outp1) v(outn1) v(vcm1)\n0 0.5 0.4 0.45\n1e-5 0.5 0.4 0.4.5\n2e-5 0.5 0.4 0.45"
    close $handle
    exec tclsh $tool amplifier $path
} -returnCodes error -match glob -result {*is not a number}

test command-line-prints {the command prints a case line and sixteen errors per case} -body {
    set output [exec tclsh $tool baseband [write_baseband first.dat [zeros]] [write_baseband second.dat [zeros]]]
    set lines [split $output \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 17]
} -result {34 {case 1} {cm_error_mv = 0.000} {case 2}}

cleanupTests
