# Draws csb_phase with Magic's sky130 device generators and writes build/layout/csb_phase.gds

set out [lindex $argv end]
if {![string match *.gds $out]} {set out build/layout/csb_phase.gds}
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] csb_order.tcl]

# via1 with its m1 and m2 pads, centred on x y
proc via1_at {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# via2 with its m2 and m3 pads, centred on x y
proc via2_at {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.21}] [expr {$x + 0.2}] [expr {$y + 0.21}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# ORDER
set bits $csb_order::phase_bits
set order [csb_order::order $bits]
set centroids [csb_order::check $order $bits]
dict for {bit offset} $centroids {
    puts [format "csb_phase centroid %-9s %+.3f pitch" $bit $offset]
}
set columns [llength $order]
set centre [expr {($columns - 1) / 2}]

# DEVICES
# Every unit strip is drawn as two half strips in series, so that every unit
# has the same four heads and a split single-strip bit weighs exactly one
# unit. A split bit among whole strips would read 1.6 to 1.7 % light.
set half_l 30.65
set half_cell [device res_high_po_0p35 w 0.35 l $half_l nx 1 guard 0]
set head_in [expr {$half_l / 2 - 0.055}]      ;# inner end of a head's m1
set head_out [expr {$half_l / 2 + 2.05}]      ;# outer end of a head's m1
set switch_cells [dict create]
dict for {bit count} $bits {
    set nf [expr {$count == 1 ? 1 : $count / 2}]
    set finger [expr {$count == 1 ? 2.5 : 5}]
    dict set switch_cells $bit [list [device nfet_01v8 w $finger l 0.15 nf $nf] $nf $finger]
}

# ARRAY GEOMETRY
# Columns at x = i * pitch, the upper halves above y = 0 and the lower halves
# below it. The jumpers of the split single-strip bits run in the gap.
set pitch 0.83
set pairs 0
foreach pair $order {
    if {[lindex $pair 0] ne [lindex $pair 1]} {incr pairs}
}
set pairs [expr {$pairs / 2}]
set gap [expr {max(1.3, 0.4 * $pairs + 0.5)}]
set y_upper [expr {$gap + $head_out}]
set y_top [expr {$y_upper + $head_out}]
set out_bus [list [expr {$y_top + 0.3}] [expr {$y_top + 1.1}]]
set out_y [expr {$y_top + 0.7}]
proc column_x {i} {
    expr {$i * $::pitch}
}
set x_first [expr {[column_x 0] - 1.2}]
set x_last [expr {[column_x [expr {$columns - 1}]] + 1.2}]

# Bit buses below the array, the upper bits of the split pairs first
set upper_split {}
for {set k 1} {$k <= $pairs} {incr k} {
    lappend upper_split [lindex $order [expr {$centre + $k}] 0]
}
set bus_order $upper_split
foreach {bit count} $bits {
    if {$bit ni $bus_order} {lappend bus_order $bit}
}
set bus_y [dict create]
set taps [dict create]
set y [expr {-$y_top - 0.85}]
foreach bit $bus_order {
    dict set bus_y $bit $y
    dict set taps $bit {}
    set y [expr {$y - 0.8}]
}
set vss_rail [list [expr {$y - 0.6}] [expr {$y + 0.4}]]

# STRIPS
cellname create csb_phase
load csb_phase

for {set i 0} {$i < $columns} {incr i} {
    lassign [lindex $order $i] upper lower
    set x [column_x $i]
    set k [expr {abs($i - $centre)}]
    place $half_cell $x $y_upper
    place $half_cell $x [expr {-$y_upper}]

    # middle: halves of one unit joined, split pairs crossed over to the mirror column
    if {$upper eq $lower} {
        if {$k <= $pairs} {
            via1_at $x [expr {$gap + 0.35}]
            via1_at $x [expr {-$gap - 0.35}]
            rect m2 [expr {$x - 0.2}] [expr {-$gap - 0.55}] [expr {$x + 0.2}] [expr {$gap + 0.55}]
        } else {
            rect m1 [expr {$x - 0.125}] [expr {-$gap - 0.1}] [expr {$x + 0.125}] [expr {$gap + 0.1}]
        }
    } else {
        set track [expr {0.2 + 0.4 * ($pairs - $k)}]
        rect m1 [expr {$x - 0.125}] [expr {$track - 0.1}] [expr {$x + 0.125}] [expr {$gap + 0.1}]
        rect m1 [expr {$x - 0.125}] [expr {-$gap - 0.1}] [expr {$x + 0.125}] [expr {-$track + 0.1}]
        if {$i > $centre} {
            set left [expr {[column_x [expr {$centre - $k}]] - 0.125}]
            rect m1 $left [expr {$track - 0.1}] [expr {$x + 0.125}] [expr {$track + 0.1}]
            rect m1 $left [expr {-$track - 0.1}] [expr {$x + 0.125}] [expr {-$track + 0.1}]
        }
    }

    # top end: out, vss at the dummies, or down to the bus for a split upper bit
    if {$upper eq $csb_order::dummy} {
        continue
    } elseif {$upper ne $lower && $i > $centre} {
        set y [expr {$y_top - 0.7}]
        via1_at $x $y
        via2_at $x $y
        set bus [dict get $bus_y $upper]
        rect m3 [expr {$x - 0.15}] $bus [expr {$x + 0.15}] $y
        via2_at $x $bus
        dict lappend taps $upper $x
    } else {
        rect m1 [expr {$x - 0.125}] [expr {$y_top - 0.1}] [expr {$x + 0.125}] [expr {[lindex $out_bus 0] + 0.1}]
    }

    # bottom end: to the bus, or in from out for a split lower bit
    set y_head [expr {-$y_top + 0.7}]
    if {$upper ne $lower && $i < $centre} {
        via1_at $x $out_y
        via2_at $x $out_y
        rect m3 [expr {$x - 0.15}] $y_head [expr {$x + 0.15}] $out_y
        via2_at $x $y_head
        via1_at $x $y_head
    } else {
        set bus [dict get $bus_y $lower]
        rect m1 [expr {$x - 0.125}] [expr {$bus + 0.1}] [expr {$x + 0.125}] [expr {-$y_top + 0.1}]
        via1_at $x $bus
        dict lappend taps $lower $x
    }
}

# out bus over the top heads
set first [lsearch -not -exact -index 0 $order $csb_order::dummy]
set last [expr {$columns - 1 - $first}]
rect m1 [expr {[column_x $first] - 0.3}] {*}[lindex $out_bus 0] [expr {[column_x $last] + 0.3}] [lindex $out_bus 1]

# DUMMIES
# Both ends of every dummy column go to vss: the top heads through a bar and
# a strap at each side, the bottom heads straight down to the rail.
foreach side {left right} {
    if {$side eq "left"} {
        set strap [expr {[column_x 0] - 0.8}]
        set bar_end [expr {[column_x [expr {$first - 1}]] + 0.125}]
    } else {
        set strap [expr {[column_x [expr {$columns - 1}]] + 0.8}]
        set bar_end [expr {[column_x [expr {$last + 1}]] - 0.125}]
    }
    rect m1 [expr {min($strap - 0.15, $bar_end)}] [expr {$y_top - 0.45}] [expr {max($strap + 0.15, $bar_end)}] $y_top
    rect m1 [expr {$strap - 0.15}] [lindex $vss_rail 1] [expr {$strap + 0.15}] $y_top
}
for {set i 0} {$i < $columns} {incr i} {
    if {[lindex $order $i 1] eq $csb_order::dummy} {
        set x [column_x $i]
        rect m1 [expr {$x - 0.125}] [expr {[lindex $vss_rail 1] - 0.1}] [expr {$x + 0.125}] [expr {-$y_top + 0.1}]
    }
}

# SWITCHES
# One row below the vss rail, in schematic order. Drain strips (odd) go up on
# m3 to the bit bus, source strips (even) down on m2 to the in bus, and the
# gate pads join a spine on m1 that runs down to the code line.
set switch_y [expr {[lindex $vss_rail 0] - 4.0}]
set row_width 0
set spans {}
dict for {bit cell} $switch_cells {
    lassign $cell name nf finger
    set p [expr {$nf == 1 ? 0.44 : 0.48}]
    set left [expr {$nf * $p / 2 + 0.78}]
    set right [expr {$nf * $p / 2 + 1.095}]
    lappend spans $bit $left $right
    set row_width [expr {$row_width + $left + $right + 0.3}]
}
set row_width [expr {$row_width - 0.3}]
set x [expr {[column_x $centre] - $row_width / 2}]
set switch_x [dict create]
foreach {bit left right} $spans {
    dict set switch_x $bit [expr {$x + $left}]
    set x [expr {$x + $left + $right + 0.3}]
}
set x_first [expr {min($x_first, [column_x $centre] - $row_width / 2 - 0.3)}]
set x_last [expr {max($x_last, [column_x $centre] + $row_width / 2 + 0.3)}]

set in_names {in0 in2 in3 in5 in6}
set in_y [dict create]
set y [expr {$switch_y - 3.5 - 1.2}]
foreach name $in_names {
    dict set in_y $name $y
    set y [expr {$y - 1.0}]
}
set code_y [dict create]
set y [expr {$y - 0.4}]
for {set k 0} {$k < 15} {incr k} {
    dict set code_y code$k $y
    set y [expr {$y - 0.8}]
}
set vdd_rail [list [expr {$y - 0.6}] [expr {$y + 0.4}]]

proc strip_x {cx nf p j} {
    expr {$cx + ($j - $nf / 2.0) * $p}
}

dict for {bit cell} $switch_cells {
    lassign $cell name nf finger
    regexp {^leg(\d+)_b(\d+)$} $bit -> leg index
    set cx [dict get $switch_x $bit]
    set cy $switch_y
    set p [expr {$nf == 1 ? 0.44 : 0.48}]
    set hw [expr {$finger / 2.0}]
    place $name $cx $cy
    set xa [expr {[strip_x $cx $nf $p 0] - 0.25}]
    set xb [expr {[strip_x $cx $nf $p $nf] + 0.25}]

    # drain strap and riser
    set y1 [expr {$cy + 0.4}]
    set y2 [expr {$cy + $hw - 0.15}]
    for {set j 1} {$j <= $nf} {incr j 2} {
        set sx [strip_x $cx $nf $p $j]
        rect m1 [expr {$sx - 0.15}] [expr {$y1 - 0.05}] [expr {$sx + 0.15}] [expr {$y2 + 0.05}]
        rect via1 [expr {$sx - 0.15}] $y1 [expr {$sx + 0.15}] $y2
    }
    rect m2 $xa [expr {$y1 - 0.1}] $xb [expr {$y2 + 0.1}]
    set riser_y [expr {($y1 + $y2) / 2}]
    via2_at $cx $riser_y
    set bus [dict get $bus_y $bit]
    rect m3 [expr {$cx - 0.15}] $riser_y [expr {$cx + 0.15}] $bus
    via2_at $cx $bus
    dict lappend taps $bit $cx

    # source strap and drop
    set y1 [expr {$cy - $hw + 0.15}]
    set y2 [expr {$cy - 0.4}]
    for {set j 0} {$j <= $nf} {incr j 2} {
        set sx [strip_x $cx $nf $p $j]
        rect m1 [expr {$sx - 0.15}] [expr {$y1 - 0.05}] [expr {$sx + 0.15}] [expr {$y2 + 0.05}]
        rect via1 [expr {$sx - 0.15}] $y1 [expr {$sx + 0.15}] $y2
    }
    rect m2 $xa [expr {$y1 - 0.1}] $xb [expr {$y2 + 0.1}]
    set in [dict get $in_y in$leg]
    rect m2 [expr {$cx - 0.2}] $in [expr {$cx + 0.2}] $y2
    via2_at $cx $in

    # gate bars, spine and code line
    set spine [expr {[strip_x $cx $nf $p $nf] + 0.655 + 0.14}]
    set first_gate [expr {[strip_x $cx $nf $p 0] + $p / 2 - 0.145}]
    foreach s {1 -1} {
        set ya [expr {$cy + $s * ($hw + 0.16)}]
        set yb [expr {$cy + $s * ($hw + 0.39)}]
        rect m1 $first_gate [expr {min($ya, $yb)}] [expr {$spine + 0.3}] [expr {max($ya, $yb)}]
    }
    set code [dict get $code_y code$index]
    rect m1 $spine [expr {$code - 0.2}] [expr {$spine + 0.3}] [expr {$cy + $hw + 0.39}]
    via1_at [expr {$spine + 0.15}] $code

    # guard ring tied up to the vss rail
    set reach [expr {max(0.2, $nf * $p / 2)}]
    rect viali [expr {$cx - $reach}] [expr {$cy + $hw + 0.7}] [expr {$cx + $reach}] [expr {$cy + $hw + 0.87}]
    rect m1 [expr {$cx - $reach - 0.06}] [expr {$cy + $hw + 0.64}] [expr {$cx + $reach + 0.06}] [lindex $vss_rail 0]
}

# BUSES AND LINES
foreach bit $bus_order {
    set xs [lsort -real [dict get $taps $bit]]
    set y [dict get $bus_y $bit]
    rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.25}]
}
rect m1 $x_first {*}[lindex $vss_rail 0] $x_last [lindex $vss_rail 1]
tag vss m1 $x_first {*}[lindex $vss_rail 0] [expr {$x_first + 1.0}] [lindex $vss_rail 1] 1
rect m1 $x_first {*}[lindex $vdd_rail 0] $x_last [lindex $vdd_rail 1]
tag vdd m1 $x_first {*}[lindex $vdd_rail 0] [expr {$x_first + 1.0}] [lindex $vdd_rail 1] 1
dict for {name y} $in_y {
    rect m3 $x_first [expr {$y - 0.3}] $x_last [expr {$y + 0.3}]
    tag $name m3 $x_first [expr {$y - 0.3}] [expr {$x_first + 1.0}] [expr {$y + 0.3}] 1
}
dict for {name y} $code_y {
    rect m2 $x_first [expr {$y - 0.25}] $x_last [expr {$y + 0.25}]
    tag $name m2 $x_first [expr {$y - 0.25}] [expr {$x_first + 1.0}] [expr {$y + 0.25}] 1
}
tag out m1 [expr {[column_x $first] - 0.3}] {*}[lindex $out_bus 0] [expr {[column_x $first] + 0.7}] [lindex $out_bus 1] 1

select top cell
units microns
lassign [box values] x1 y1 x2 y2
puts [format "csb_phase size %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
file mkdir [file dirname $out]
gds write $out
