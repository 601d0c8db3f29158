package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. layout strings.tcl]

proc lines_of {name} {
    set handle [open [file join $::here cases strings $name] r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return $lines
}

proc merged {name {ports {out leg other code0 in0 vss}}} {
    strings::merge [lines_of $name] $ports
}

# KNOWN ANSWERS

test two-strings {two strings of one bit become one with M = 2} -body {
    set result [merged phase.spice]
    lsearch -all -inline -regexp $result {^X[0-3] }
} -result {{X0 out m1 vss sky130_fd_pr__res_high_po w=0.35 l=30.65 M=2} {X1 m1 leg vss sky130_fd_pr__res_high_po w=0.35 l=30.65 M=2}}

test other-end {a string to another net stays alone} -body {
    lsearch -all -inline -regexp [merged phase.spice] {^X[45] }
} -result {{X4 out m3 vss sky130_fd_pr__res_high_po w=0.35 l=30.65} {X5 m3 other vss sky130_fd_pr__res_high_po w=0.35 l=30.65}}

test midpoint-capacitance {the dropped midpoint's capacitance moves to the kept one, and their coupling goes} -body {
    lsearch -all -inline -regexp [merged phase.spice] {^C}
} -result {{C0 m1 vss 2f} {C1 m1 vss 3f} {C3 m3 out 1f}}

test device-untouched {a switch keeps its line} -body {
    lsearch -inline -regexp [merged phase.spice] {^X6 }
} -result {X6 leg code0 in0 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15}

test port-midpoint {a port is never a midpoint} -body {
    llength [lsearch -all -regexp [merged phase.spice {out leg other code0 in0 vss m2}] {^X[0-3] }]
} -result 4

test size-differs {halves of another length are not merged} -body {
    set lines [lines_of phase.spice]
    lset lines 3 {X3 leg m2 vss sky130_fd_pr__res_high_po w=0.35 l=30.6}
    llength [lsearch -all -regexp [strings::merge $lines {out leg other code0 in0 vss}] {^X[0-3] }]
} -result 4

test order-free {the merge does not depend on the order of the lines} -body {
    set lines [lines_of phase.spice]
    set reversed [lreverse $lines]
    lsort [lsearch -all -inline -regexp [strings::merge $reversed {out leg other code0 in0 vss}] {M=2}]
} -result {{X2 out m2 vss sky130_fd_pr__res_high_po w=0.35 l=30.65 M=2} {X3 leg m2 vss sky130_fd_pr__res_high_po w=0.35 l=30.65 M=2}}

# GARBLED INPUT

test ideal-element {an ideal resistor is refused} -body {
    merged garbled.spice
} -returnCodes error -match glob -result {*neither a device nor a capacitor*}

test no-model {a device line without a kit model is refused} -body {
    strings::merge {{X0 out m1 vss res w=1 l=2}} {out}
} -returnCodes error -match glob -result {*names no kit device*}

test bad-multiplier {a multiplier that is not a number is refused} -body {
    strings::merge {{X0 out m1 vss sky130_fd_pr__res_high_po w=0.35 l=30.65 M=two} {X1 m1 leg vss sky130_fd_pr__res_high_po w=0.35 l=30.65}} {out leg vss}
} -returnCodes error -match glob -result {*is not a number*}

cleanupTests
