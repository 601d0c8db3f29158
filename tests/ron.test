package require tcltest
namespace import ::tcltest::*

set tool [file join [file dirname [file normalize [info script]]] .. tools ron.tcl]
source $tool

set scratch [file join [file dirname [file normalize [info script]]] .. build tests ron_cases]
file mkdir $scratch

# SYNTHETIC TABLES

proc write_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

proc write_dc {name current rf node} {
    return [write_file $name "i-sweep v(xron.rf) v(ron_bi1)\n$current $rf $node"]
}

# A capacitor of c_pf on the RF node at frequency, with the node at 0.5 V and
# 20 degrees
proc write_ac {name frequency c_pf} {
    set pi [expr {acos(-1.0)}]
    set v [list [expr {0.5 * cos($pi / 9)}] [expr {0.5 * sin($pi / 9)}]]
    set i [complex::multiply [list 0.0 [expr {2 * $pi * $frequency * $c_pf * 1e-12}]] $v]
    return [write_file $name [format "frequency i(vtone) i(vtone) v(xcrf.rf) v(xcrf.rf)\n%.6e %.12e %.12e %.12e %.12e" \
        $frequency {*}[complex::multiply {-1.0 0.0} $i] {*}$v]]
}

# KNOWN ANSWERS

test switch-known {1.2 mV across the switch at 100 uA is 12 ohm} -body {
    format %.4f [ron::switch_ohm [table::read [write_dc dc.dat 100e-6 0.4512 0.45] 1]]
} -result 12.0000

test switch-current {the current is read from the sweep, not assumed} -body {
    format %.4f [ron::switch_ohm [table::read [write_dc dc200.dat 200e-6 0.4512 0.45] 1]]
} -result 6.0000

test switch-sign {a node above the RF node reads negative} -body {
    format %.4f [ron::switch_ohm [table::read [write_dc dcneg.dat 100e-6 0.45 0.4512] 1]]
} -result -12.0000

test node-known {1.3 pF at 200 MHz} -body {
    format %.4f [ron::node_pf [table::read [write_ac ac.dat 200e6 1.3] 1]]
} -result 1.3000

test node-frequency {the frequency is read from the table} -body {
    format %.4f [ron::node_pf [table::read [write_ac ac100.dat 100e6 1.3] 1]]
} -result 1.3000

# BROKEN INPUTS

test switch-no-current {a zero test current fails} -body {
    ron::switch_ohm [table::read [write_dc dc0.dat 0 0.4512 0.45] 1]
} -returnCodes error -result {the test current is zero}

test node-no-tone {a node without a tone fails} -body {
    ron::node_pf [table::read [write_file quiet.dat "frequency i(vtone) i(vtone) v(xcrf.rf) v(xcrf.rf)\n2e8 0 0 0 0"] 1]
} -returnCodes error -result {the RF node carries no tone}

test switch-wrong-scale {an AC table read as the DC one fails} -body {
    ron::switch_ohm [table::read [write_ac swapped.dat 200e6 1.3] 1]
} -returnCodes error -result {table has no column i-sweep}

test command-line-missing {the command fails without its AC table} -body {
    exec tclsh $tool [write_dc only.dat 100e-6 0.4512 0.45] [file join $scratch absent.dat]
} -returnCodes error -match glob -result {*no table at*}

test command-line-garbled {the command fails on a garbled table} -body {
    exec tclsh $tool [write_file bad.dat "i-sweep v(xron.rf) v(ron_bi1)\n1e-4 0.45x 0.45"] [write_ac good.dat 200e6 1.3]
} -returnCodes error -match glob -result {*is not a number}

test command-line-empty {the command fails on a table with a header only} -body {
    exec tclsh $tool [write_file empty.dat "i-sweep v(xron.rf) v(ron_bi1)"] [write_ac good2.dat 200e6 1.3]
} -returnCodes error -match glob -result {*has no data}

test command-line-prints {the command prints rsw_ohm and crf_pf} -body {
    exec tclsh $tool [write_dc p.dat 100e-6 0.4512 0.45] [write_ac pa.dat 200e6 1.3]
} -result "rsw_ohm = 12.0000\ncrf_pf = 1.3000"

cleanupTests
