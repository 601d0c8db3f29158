# Strip order of the csb_phase array and the centroid of every bit in it.

namespace eval csb_order {
    # Unit strips of each bit of one phase, as in the schematic
    variable phase_bits {
        leg0_b0 1 leg0_b1 2 leg0_b2 4 leg0_b3 8 leg0_b4 16
        leg3_b5 1 leg3_b6 2 leg3_b7 4 leg3_b8 8
        leg5_b5 1 leg5_b6 2 leg5_b7 4 leg5_b8 8
        leg2_b9 1 leg2_b10 2
        leg6_b11 1 leg6_b12 2 leg6_b13 4 leg6_b14 8
    }
    variable dummy dummy
}

# Columns of the array from left to right, each {upper lower}: the bits of its
# two half strips, or dummy. A unit strip is an upper and a lower half in
# series. The first single-strip bit fills the centre column. The others go in
# pairs to the columns beside it, one of a pair in both upper halves and the
# other in both lower halves, so each is mirrored about the centre. Every
# other bit has half its units left of the centre, spread evenly, and the
# mirror image on the right.
proc csb_order::order {bits {dummies 2}} {
    variable dummy
    set singles {}
    set multiples {}
    foreach {bit count} $bits {
        if {$bit eq $dummy} {
            error "'$dummy' is not a bit name"
        }
        if {![string is integer -strict $count] || $count < 1} {
            error "bit $bit has $count strips"
        }
        if {$count == 1} {
            lappend singles $bit
        } elseif {$count % 2} {
            error "bit $bit has an odd number of strips ($count), so it cannot be mirrored"
        } else {
            lappend multiples $bit [expr {$count / 2}]
        }
    }
    if {[llength $singles] % 2 == 0} {
        error "[llength $singles] single-strip bits leave the centre column without a bit of its own"
    }

    # mirrored units, spread by their ideal places on one side
    set wanted {}
    set side 0
    foreach {bit half} $multiples {
        incr side $half
    }
    foreach {bit half} $multiples {
        for {set i 0} {$i < $half} {incr i} {
            lappend wanted [list [expr {($i + 0.5) * $side / $half}] $bit]
        }
    }
    set outward {}
    foreach item [lsort -real -index 0 [lsort -index 1 $wanted]] {
        lappend outward [list [lindex $item 1] [lindex $item 1]]
    }

    # single pairs nearest the centre, dummies at the ends
    set near {}
    foreach {upper lower} [lrange $singles 1 end] {
        lappend near [list $upper $lower]
    }
    set right [concat $near $outward [lrepeat $dummies [list $dummy $dummy]]]
    set centre [list [list [lindex $singles 0] [lindex $singles 0]]]
    return [concat [lreverse $right] $centre $right]
}

# Centroid of each bit in strip pitches from the array centre, over its half
# strips; checks the order against the bits it must hold
proc csb_order::centroids {order bits} {
    variable dummy
    if {[llength $order] % 2 == 0} {
        error "an array of [llength $order] columns has no centre column"
    }
    set centre [expr {([llength $order] - 1) / 2.0}]
    set sum [dict create]
    set halves [dict create]
    set column 0
    foreach pair $order {
        if {[llength $pair] != 2} {
            error "column $column holds '$pair', not an upper and a lower half"
        }
        foreach bit $pair {
            if {$bit ne $dummy} {
                if {![dict exists $sum $bit]} {
                    dict set sum $bit 0.0
                }
                dict incr halves $bit
                dict set sum $bit [expr {[dict get $sum $bit] + $column - $centre}]
            }
        }
        incr column
    }
    set result [dict create]
    foreach {bit count} $bits {
        if {![dict exists $halves $bit]} {
            error "bit $bit is missing from the order"
        }
        if {[dict get $halves $bit] != 2 * $count} {
            error "bit $bit has [dict get $halves $bit] half strips, not [expr {2 * $count}]"
        }
        dict set result $bit [expr {[dict get $sum $bit] / (2 * $count)}]
    }
    foreach bit [dict keys $halves] {
        if {![dict exists $result $bit]} {
            error "unknown bit $bit in the order"
        }
    }
    return $result
}

# Centroids of an order, refused if any bit is more than limit pitches off
proc csb_order::check {order bits {limit 1.0}} {
    set result [centroids $order $bits]
    dict for {bit offset} $result {
        if {abs($offset) > $limit} {
            error [format "bit %s is %.2f pitches off the array centre, over %.2f" $bit $offset $limit]
        }
    }
    return $result
}
