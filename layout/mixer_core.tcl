# Draws mixer_core with Magic's sky130 device generators and writes build/layout/mixer_core.gds

set out [lindex $argv end]
if {![string match *.gds $out]} {set out build/layout/mixer_core.gds}
source [file join [file dirname [info script]] draw.tcl]

# DEVICES
# Per-finger widths: switch 150/30, pull-up 36/4, pull-down 16/2.
set fingers 30
set switch_cell [device nfet_01v8 w 5 l 0.15 nf $fingers viagt 100]
set pullup_cell [device pfet_01v8 w 9 l 0.15 nf 4 viagb 100]
set pulldown_cell [device nfet_01v8 w 8 l 0.15 nf 2 viagt 100]
set cb_cell [device cap_mim_m3_1 w 30 l 30 nx 3 ny 11]
set cac_cell [device cap_mim_m3_1 w 30 l 30 nx 11 ny 5]

# MIM array geometry, from the generator
set mim_pitch_x 33.06
set mim_plate_w 29.61
set mim_plate_x0 0.395
proc mim_size {nx ny} {
    list [expr {33.06 * $nx - 1.2}] [expr {31.6 * $ny}]
}

# SLICE GEOMETRY
# Local frame: x across the slice (0 to 100), y away from the Cac edge.
set pitch 100.0
set vdd_rail {0.8 2.8}
set vss_rail {15.2 17.2}
set xs 50.0 ; set ys 6.75         ;# switch centre
set xp 33.2 ; set yp 9.0          ;# pull-up centre
set xn 38.2 ; set yn 10.4         ;# pull-down centre
set gate_link {41.0 41.4}         ;# switch gate spine
set lo_link {35.7 36.1}           ;# driver input spine
set lo_line {35.5 36.3}           ;# lob entry, m2
lassign [mim_size 3 11] cb_w cb_h
set cb_x0 [expr {($pitch - $cb_w) / 2.0}]
set cb_y0 18.5

# Source and drain strips of a generated MOS, centre cx, fingers nf
proc strip_x {cx nf i} {
    expr {$cx + ($i - $nf / 2.0) * 0.48}
}

# Join the strips of one parity to an m2 strap over half the device
proc strap {cx cy nf w parity half} {
    set hw [expr {$w / 2.0}]
    if {$half > 0} {
        set y1 [expr {$cy + 0.4}] ; set y2 [expr {$cy + $hw - 0.15}]
    } else {
        set y1 [expr {$cy - $hw + 0.15}] ; set y2 [expr {$cy - 0.4}]
    }
    for {set i $parity} {$i <= $nf} {incr i 2} {
        set x [strip_x $cx $nf $i]
        rect m1 [expr {$x - 0.15}] [expr {$y1 - 0.05}] [expr {$x + 0.15}] [expr {$y2 + 0.05}]
        rect via1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    }
    set xa [expr {[strip_x $cx $nf 0] - 0.25}]
    set xb [expr {[strip_x $cx $nf $nf] + 0.25}]
    rect m2 $xa [expr {$y1 - 0.1}] $xb [expr {$y2 + 0.1}]
    list $xa [expr {$y1 - 0.1}] $xb [expr {$y2 + 0.1}]
}

# Join the gate pads of a generated MOS (even fingers at the bottom, odd at
# the top) with two m1 bars that run out to a spine at x1..x2
proc gate_bars {cx cy nf w pad x1 x2} {
    set hw [expr {$w / 2.0}]
    set lo [expr {$hw + $pad}]
    set hi [expr {$hw + $pad + 0.23}]
    set first [expr {[strip_x $cx $nf 0] + 0.24}]
    set last [expr {[strip_x $cx $nf $nf] - 0.24}]
    set left [expr {min($first - 0.145, $x1)}]
    set right [expr {max($last + 0.145, $x2)}]
    rect m1 $left [expr {$cy - $hi}] $right [expr {$cy - $lo}]
    rect m1 $left [expr {$cy + $lo}] $right [expr {$cy + $hi}]
    rect m1 $x1 [expr {$cy - $hi}] $x2 [expr {$cy + $hi}]
}

proc draw_slice {} {
    global fingers switch_cell pullup_cell pulldown_cell cb_cell
    global pitch vdd_rail vss_rail xs ys xp yp xn yn gate_link lo_link lo_line
    global cb_w cb_h cb_x0 cb_y0 mim_pitch_x mim_plate_w mim_plate_x0

    place $switch_cell $xs $ys
    place $pullup_cell $xp $yp
    place $pulldown_cell $xn $yn
    place $cb_cell [expr {$cb_x0 + $cb_w / 2.0}] [expr {$cb_y0 + $cb_h / 2.0}]

    # rails
    rect m1 0 [lindex $vdd_rail 0] $pitch [lindex $vdd_rail 1]
    rect m1 0 [lindex $vss_rail 0] $pitch [lindex $vss_rail 1]

    # switch: inner strips to rf (m3 down to the Cac plate), outer strips to bi
    lassign [strap $xs $ys $fingers 5 1 -1] xa ya xb yb
    for {set i 1} {$i < $fingers} {incr i 2} {
        set x [strip_x $xs $fingers $i]
        rect via2 [expr {$x - 0.15}] [expr {$ya + 0.1}] [expr {$x + 0.15}] [expr {$yb - 0.1}]
    }
    rect m3 $xa -1.0 $xb $yb
    lassign [strap $xs $ys $fingers 5 0 1] xa ya xb yb
    for {set i 0} {$i <= $fingers} {incr i 2} {
        set x [strip_x $xs $fingers $i]
        rect via2 [expr {$x - 0.15}] [expr {$ya + 0.1}] [expr {$x + 0.15}] [expr {$yb - 0.1}]
    }
    rect m3 $xa $ya $xb $yb
    rect via3 [expr {$xa + 0.2}] [expr {$ya + 0.1}] [expr {$xb - 0.2}] [expr {$yb - 0.1}]
    rect m4 $xa $ya $xb $yb
    rect via4 [expr {$xa + 0.3}] [expr {$ya + 0.3}] [expr {$xb - 0.3}] [expr {$yb - 0.3}]

    # switch body to vss
    rect m1 [expr {$xs + 4.0}] [expr {$ys + 3.17}] [expr {$xs + 7.7}] [lindex $vss_rail 0]

    # bi up to the CB top plates: m4 tabs below each column, joined on m5
    set bar_y1 [expr {$cb_y0 - 2.6}]
    set bar_y2 [expr {$cb_y0 + 0.3}]
    for {set k 0} {$k < 3} {incr k} {
        set x1 [expr {$cb_x0 + $mim_plate_x0 + $k * $mim_pitch_x}]
        set x2 [expr {$x1 + $mim_plate_w}]
        rect m4 $x1 $bar_y1 $x2 $bar_y2
        rect via4 [expr {$x1 + 0.5}] [expr {$bar_y1 + 0.3}] [expr {$x2 - 0.5}] [expr {$cb_y0 - 0.2}]
    }
    rect m5 $cb_x0 $bar_y1 [expr {$cb_x0 + $cb_w}] $bar_y2
    rect m5 $xa $ya $xb $bar_y2

    # CB bottom plates joined, tied down to the vss rail
    rect m3 $cb_x0 [expr {$cb_y0 + 0.6}] [expr {$cb_x0 + $cb_w}] [expr {$cb_y0 + $cb_h - 0.6}]
    foreach {x1 x2} {8 14 70 76} {
        rect m3 $x1 [lindex $vss_rail 0] $x2 [expr {$cb_y0 + 1.0}]
        rect m2 $x1 [lindex $vss_rail 0] $x2 [lindex $vss_rail 1]
        rect via2 [expr {$x1 + 0.2}] [expr {[lindex $vss_rail 0] + 0.2}] [expr {$x2 - 0.2}] [expr {[lindex $vss_rail 1] - 0.2}]
        rect via1 [expr {$x1 + 0.2}] [expr {[lindex $vss_rail 0] + 0.2}] [expr {$x2 - 0.2}] [expr {[lindex $vss_rail 1] - 0.2}]
    }

    # pull-up: outer strips to vdd, inner strips drive the switch gate
    lassign [strap $xp $yp 4 9 0 -1] xa ya xb yb
    rect m2 $xa [expr {[lindex $vdd_rail 0] + 0.1}] $xb $yb
    rect via1 $xa [expr {[lindex $vdd_rail 0] + 0.2}] $xb [expr {[lindex $vdd_rail 1] - 0.2}]
    rect m1 [expr {$xp - 1.5}] [expr {[lindex $vdd_rail 1] - 0.1}] [expr {$xp + 1.5}] [expr {$yp - 5.215}]
    lassign [strap $xp $yp 4 9 1 1] pa pb pc pd

    # pull-down: outer strips to vss, inner strip drives the switch gate
    lassign [strap $xn $yn 2 8 0 1] xa ya xb yb
    rect m2 $xa $ya $xb [expr {[lindex $vss_rail 1] - 0.1}]
    rect via1 $xa [expr {[lindex $vss_rail 0] + 0.2}] $xb [expr {[lindex $vss_rail 1] - 0.2}]
    lassign [strap $xn $yn 2 8 1 -1] na nb nc nd

    # gate line: both drains to the switch gate spine
    rect m2 [expr {$pc - 0.5}] $pb [expr {$na + 0.5}] $nd
    rect m2 $nc [expr {$yn - 3.0}] [lindex $gate_link 1] [expr {$yn - 1.0}]
    rect via1 [lindex $gate_link 0] [expr {$yn - 2.9}] [lindex $gate_link 1] [expr {$yn - 1.1}]
    gate_bars $xs $ys $fingers 5 0.16 {*}$gate_link

    # driver input: both gate pairs to one spine, lob enters from the far edge on m2
    gate_bars $xp $yp 4 9 0.205 {*}$lo_link
    gate_bars $xn $yn 2 8 0.16 {*}$lo_link
    set top [expr {$cb_y0 + $cb_h + 1.0}]
    rect m2 [lindex $lo_line 0] [expr {$yp + 2.6}] [lindex $lo_line 1] $top
    rect via1 [lindex $lo_link 0] [expr {$yp + 2.8}] [lindex $lo_link 1] [expr {$yp + 4.4}]
}

# SLICE CELL
cellname create mixer_slice
load mixer_slice
draw_slice

# TOP CELL
cellname create mixer_core
load mixer_core

# Cac at the centre; its bottom plate, joined into one m3 sheet, is the RF node
lassign [mim_size 11 5] cac_w cac_h
set cac_x0 [expr {-$cac_w / 2.0}]
set edge [expr {$cac_h / 2.0}]
place $cac_cell 0 0
rect m3 $cac_x0 [expr {0.6 - $edge}] [expr {-$cac_x0}] [expr {$edge - 0.6}]
tag rf m3 -5 -5 5 5

# Cac top plates: m4 tabs beyond both ends of every column, joined by an m5 sheet
for {set k 0} {$k < 11} {incr k} {
    set x1 [expr {$cac_x0 + $mim_plate_x0 + $k * $mim_pitch_x}]
    set x2 [expr {$x1 + $mim_plate_w}]
    foreach s {1 -1} {
        set y1 [expr {$s * ($edge - 0.3)}]
        set y2 [expr {$s * ($edge + 2.1)}]
        rect m4 $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
        set y1 [expr {$s * ($edge + 0.3)}]
        set y2 [expr {$s * ($edge + 1.8)}]
        rect via4 [expr {$x1 + 0.5}] [expr {min($y1, $y2)}] [expr {$x2 - 0.5}] [expr {max($y1, $y2)}]
    }
}
set half [expr {2 * $pitch}]
rect m5 $cac_x0 [expr {-$edge - 2.1}] [expr {-$cac_x0}] [expr {$edge + 2.1}]
tag rf_in m5 [expr {-$half}] -5 $cac_x0 5 1

# SLICES
# Columns 2 and 3 as drawn, 0 and 1 mirrored about x = 0; phases 4 to 7
# mirror phases 0 to 3 about y = 0.
proc slot {phase x y} {
    global pitch edge
    set column [expr {$phase % 4}]
    if {$column >= 2} {
        set ax [expr {($column - 2) * $pitch + $x}]
    } else {
        set ax [expr {($column - 1) * $pitch - $x}]
    }
    if {$phase < 4} {
        set ay [expr {$edge + $y}]
    } else {
        set ay [expr {-$edge - $y}]
    }
    list $ax $ay
}

proc slot_box {phase x1 y1 x2 y2} {
    lassign [slot $phase $x1 $y1] ax1 ay1
    lassign [slot $phase $x2 $y2] ax2 ay2
    list [expr {min($ax1, $ax2)}] [expr {min($ay1, $ay2)}] [expr {max($ax1, $ax2)}] [expr {max($ay1, $ay2)}]
}

set top_edge [expr {$cb_y0 + $cb_h + 1.0}]
for {set j 0} {$j < 8} {incr j} {
    set column [expr {$j % 4}]
    set orient [expr {$column >= 2 ? ($j < 4 ? 0 : "v") : ($j < 4 ? "h" : 180)}]
    place mixer_slice {*}[slot $j 0 0] $orient
    tag lob$j m2 {*}[slot_box $j [lindex $lo_line 0] [expr {$top_edge - 2.0}] [lindex $lo_line 1] $top_edge] 1
    tag bi$j m5 {*}[slot_box $j [expr {$xs - 6}] 10.0 [expr {$xs + 6}] 14.0] 1
    tag gate$j m2 {*}[slot_box $j 34.6 9.4 37.2 10.0]
}

# SUPPLY STRAPS
# Each row's rails meet on m2 straps on both sides of the Cac.
set vss_y [expr {$edge + [lindex $vss_rail 1]}]
set vdd_y [expr {$edge + [lindex $vdd_rail 1]}]
foreach s {1 -1} {
    set vss_x [expr {$s * 185.0}]
    set vdd_x [expr {$s * 191.0}]
    rect m2 [expr {$vss_x - 2}] -$vss_y [expr {$vss_x + 2}] $vss_y
    rect m2 [expr {$vdd_x - 2}] -$vdd_y [expr {$vdd_x + 2}] $vdd_y
    foreach t {1 -1} {
        set y1 [expr {$t * ($edge + [lindex $vss_rail 0] + 0.2)}]
        set y2 [expr {$t * ($edge + [lindex $vss_rail 1] - 0.2)}]
        rect via1 [expr {$vss_x - 1.8}] [expr {min($y1, $y2)}] [expr {$vss_x + 1.8}] [expr {max($y1, $y2)}]
        set y1 [expr {$t * ($edge + [lindex $vdd_rail 0] + 0.2)}]
        set y2 [expr {$t * ($edge + [lindex $vdd_rail 1] - 0.2)}]
        rect via1 [expr {$vdd_x - 1.8}] [expr {min($y1, $y2)}] [expr {$vdd_x + 1.8}] [expr {max($y1, $y2)}]
    }
}
tag vss m2 -187 -20 -183 20 1
tag vdd m2 -193 -20 -189 20 1

select top cell
puts "mixer_core bbox [box values]"
file mkdir [file dirname $out]
gds write $out
