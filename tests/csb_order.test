package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. layout csb_order.tcl]

proc column {bit} {
    list $bit $bit
}

# A seven-column array: a single-strip bit a at the centre, b over two
# columns, c over four
set small_bits {a 1 b 2 c 4}
set small [list [column c] [column b] [column c] [column a] [column c] [column c] [column b]]

# KNOWN ANSWERS

test centroid-known {centroids of a hand-made order} -body {
    set result {}
    dict for {bit offset} [csb_order::centroids $small $small_bits] {
        lappend result $bit [format %.3f $offset]
    }
    set result
} -result {a 0.000 b 0.500 c -0.250}

test centroid-even {an array of an even number of columns has no centre} -body {
    csb_order::centroids [list [column b] {a dummy} [column b] {dummy a}] {a 1 b 2}
} -returnCodes error -result {an array of 4 columns has no centre column}

test centroid-dummies {dummy halves count for no bit} -body {
    set order [list [column dummy] {a dummy} [column b] {dummy a} [column b]]
    csb_order::centroids $order {a 1 b 2}
} -result {a 0.0 b 1.0}

test order-phase {every bit of the phase sits on the centre} -body {
    set worst 0.0
    dict for {bit offset} [csb_order::check [csb_order::order $csb_order::phase_bits] $csb_order::phase_bits] {
        set worst [expr {max($worst, abs($offset))}]
    }
    set worst
} -result 0.0

test order-size {79 unit columns and two dummies at each end} -body {
    set order [csb_order::order $csb_order::phase_bits]
    list [llength $order] [lindex $order 0] [lindex $order 1] [lindex $order end-1] [lindex $order end]
} -result {83 {dummy dummy} {dummy dummy} {dummy dummy} {dummy dummy}}

test order-singles {the centre holds the first single-strip bit, the others mirrored beside it} -body {
    lrange [csb_order::order $csb_order::phase_bits] 39 43
} -result {{leg2_b9 leg6_b11} {leg3_b5 leg5_b5} {leg0_b0 leg0_b0} {leg3_b5 leg5_b5} {leg2_b9 leg6_b11}}

test order-mirror {the right half mirrors the left} -body {
    set order [csb_order::order $csb_order::phase_bits]
    expr {[lrange $order 0 40] eq [lreverse [lrange $order 42 end]]}
} -result 1

test order-spread {no bit of eight or more strips has two neighbouring columns} -body {
    set order [csb_order::order $csb_order::phase_bits]
    set clumped {}
    for {set i 0} {$i < [llength $order] - 1} {incr i} {
        set bit [lindex $order $i 0]
        if {$bit ne "dummy" && $bit eq [lindex $order [expr {$i + 1}] 0] && [dict get $csb_order::phase_bits $bit] >= 8} {
            lappend clumped $bit
        }
    }
    set clumped
} -result {}

# REFUSED ORDERS

# The same three bits, with dummies, first centred and then with b moved
# to the left end
set three_bits {a 1 b 2 c 2}
set centred [list [column dummy] [column b] [column c] [column a] [column c] [column b] [column dummy]]
set pushed [list [column b] [column b] [column c] [column a] [column c] [column dummy] [column dummy]]

test check-centred {a centred order passes} -body {
    csb_order::check $centred $three_bits
} -result {a 0.0 b 0.0 c 0.0}

test check-pushed {a bit pushed off the centre is refused} -body {
    csb_order::check $pushed $three_bits
} -returnCodes error -result {bit b is -2.50 pitches off the array centre, over 1.00}

test check-limit {the same order passes a looser limit} -body {
    csb_order::check $pushed $three_bits 3.0
} -result {a 0.0 b -2.5 c 0.0}

# GARBLED INPUTS

test garbled-missing {an order without one of the bits fails} -body {
    csb_order::centroids [list [column b] [column dummy] [column b]] {a 1 b 2}
} -returnCodes error -result {bit a is missing from the order}

test garbled-unknown {an order with an unknown bit fails} -body {
    csb_order::centroids [list [column b] [column a] [column x] [column b] [column dummy]] {a 1 b 2}
} -returnCodes error -result {unknown bit x in the order}

test garbled-count {a bit with a strip too few fails} -body {
    csb_order::centroids [list [column b] [column a] [column dummy]] {a 1 b 2}
} -returnCodes error -result {bit b has 2 half strips, not 4}

test garbled-column {a column without two halves fails} -body {
    csb_order::centroids [list [column b] a [column b]] {a 1 b 2}
} -returnCodes error -result {column 1 holds 'a', not an upper and a lower half}

test garbled-odd {a bit of three strips cannot be mirrored} -body {
    csb_order::order {a 1 b 3}
} -returnCodes error -result {bit b has an odd number of strips (3), so it cannot be mirrored}

test garbled-singles {two single-strip bits leave the centre without a bit} -body {
    csb_order::order {a 1 b 1 c 2}
} -returnCodes error -result {2 single-strip bits leave the centre column without a bit of its own}

test garbled-dummy {a bit named dummy is refused} -body {
    csb_order::order {a 1 dummy 2}
} -returnCodes error -result {'dummy' is not a bit name}

cleanupTests
