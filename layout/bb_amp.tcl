# Draws bb_amp with Magic's sky130 device generators and writes build/layout/bb_amp.gds

set out [lindex $argv end]
if {![string match *.gds $out]} {set out build/layout/bb_amp.gds}
source [file join [file dirname [info script]] draw.tcl]

# Resistor strips from the generator's drawing procedure. The generator's
# check clamps each variant to one width, so the 0.92, 3.8 and 9.04 um
# strips of the schematic are drawn by calling the procedure directly.
proc strips {w l nx viagb} {
    global generated
    set key [list strips $w $l $nx $viagb]
    if {![info exists generated($key)]} {
        set name [string map {. p} res_${w}_${l}_${nx}_$viagb]
        set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_5p73_defaults] \
            [dict create w $w l $l nx $nx viagb $viagb]]
        cellname create $name
        pushstack $name
        sky130::sky130_fd_pr__res_high_po_5p73_draw $parameters
        popstack
        set generated($key) $name
    }
    return $generated($key)
}

# FLOORPLAN
# Rows of devices run across the cell, each with its supply rail on m1
# under the guard rings. Every terminal rises on m3 to an m2 track of its
# net in the channel above its row; nets in several channels join on m3
# risers in the two side margins and the gap at the axis.
set half_width 124.5
set device_half 107.5
set axis_gap 3.5
set gap 1.6
set track_pitch 1.0
set riser_pitch 0.9
set row -1
set next_y0 1.0
set stubs {}
set riser_pool(axis) {-2.7 2.7 -1.8 1.8 -0.9 0.9 0.0}
set riser_pool(left) {}
set riser_pool(right) {}
for {set k 0} {$k < 18} {incr k} {
    lappend riser_pool(left) [expr {-$half_width + 0.5 + $k * $riser_pitch}]
    lappend riser_pool(right) [expr {$half_width - 0.5 - $k * $riser_pitch}]
}

proc channel_height {r} {
    global stubs track_pitch
    set nets {}
    foreach item $stubs {
        if {[lindex $item 0] == $r} {lappend nets [lindex $item 1]}
    }
    expr {0.8 + [llength [lsort -unique $nets]] * $track_pitch + 1.2}
}

proc new_row {rail} {
    global row next_y0 row_y0 row_top row_rail cursor axis_gap
    if {$row >= 0} {
        set next_y0 [expr {$row_top($row) + [channel_height $row]}]
    }
    incr row
    set row_y0($row) $next_y0
    set row_top($row) $next_y0
    set row_rail($row) $rail
    set cursor(-1) $axis_gap
    set cursor(1) $axis_gap
}

# Centre of the next slot of the given width on one side of the axis
proc slot {side width} {
    global cursor gap device_half row
    set centre [expr {$cursor($side) + $width / 2.0}]
    set cursor($side) [expr {$cursor($side) + $width + $gap}]
    if {$cursor($side) - $gap > $device_half} {
        error "row $row side $side is full"
    }
    expr {$side * $centre}
}

proc grow_row {top} {
    global row row_top
    if {$top > $row_top($row)} {set row_top($row) $top}
}

proc stub {net x y} {
    global stubs row
    lappend stubs [list $row $net $x $y]
}

# Local frame of a device: u across it, mirrored on the left half
proc lrect {layer cx side u1 y1 u2 y2} {
    set x1 [expr {$cx + $side * $u1}]
    set x2 [expr {$cx + $side * $u2}]
    rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

# MOSFETS
proc mos_geometry {type w l nf} {
    set pitch [expr {max($l, 0.185) + 0.29}]
    if {[string match pfet* $type]} {
        dict create pitch $pitch pad 0.205 ring 0.715 \
            hh [expr {$w / 2.0 + 1.095}] hx [expr {$nf / 2.0 * $pitch + 0.835}]
    } else {
        dict create pitch $pitch pad 0.16 ring 0.67 \
            hh [expr {$w / 2.0 + 0.995}] hx [expr {$nf / 2.0 * $pitch + 0.78}]
    }
}

# Strips of one parity joined by an m2 strap between y1 and y2
proc strap {cx side pitch nf parity y1 y2 {reach 0.25}} {
    for {set i $parity} {$i <= $nf} {incr i 2} {
        set u [expr {($i - $nf / 2.0) * $pitch}]
        lrect m1 $cx $side [expr {$u - 0.15}] [expr {$y1 - 0.05}] [expr {$u + 0.15}] [expr {$y2 + 0.05}]
        lrect via1 $cx $side [expr {$u - 0.15}] $y1 [expr {$u + 0.15}] $y2
    }
    set u0 [expr {-$nf / 2.0 * $pitch - 0.25}]
    set u1 [expr {$nf / 2.0 * $pitch + $reach}]
    lrect m2 $cx $side $u0 [expr {$y1 - 0.1}] $u1 [expr {$y2 + 0.1}]
}

proc riser_stub {net cx side u y1 y2} {
    lrect via2 $cx $side [expr {$u - 0.2}] $y1 [expr {$u + 0.2}] $y2
    stub $net [expr {$cx + $side * $u}] $y1
}

# Place one MOS in the next slot of a side; nets are source, drain, gate, body
proc mos {side type w l nf nets} {
    global row_y0 row_rail row
    lassign $nets s d g b
    set geometry [mos_geometry $type $w $l $nf]
    dict with geometry {}
    set own [expr {$b ne $row_rail($row)}]
    if {$own && ![string match pfet* $type]} {error "nfet body $b in a row on $row_rail($row)"}
    if {$own} {
        set cell [device $type w $w l $l nf $nf viagb 0 viagt 100]
    } else {
        set cell [device $type w $w l $l nf $nf viagb 100]
    }
    set cx [slot $side [expr {2 * $hx + 0.6}]]
    set cy [expr {$row_y0($row) + $hh}]
    place $cell $cx $cy
    grow_row [expr {$cy + $hh}]
    set hw [expr {$w / 2.0}]
    set u0 [expr {-$nf / 2.0 * $pitch}]

    # source and drain straps
    set inner [expr {max(0.55, $hw - 1.1)}]
    set reach [expr {$nf <= 2 ? 0.75 : 0.25}]
    strap $cx $side $pitch $nf 1 [expr {$cy + $inner}] [expr {$cy + $hw - 0.1}] $reach
    strap $cx $side $pitch $nf 0 [expr {$cy - $hw + 0.1}] [expr {$cy - $inner}]

    # gate bars and spine
    set lo [expr {$hw + $pad}]
    set hi [expr {$lo + 0.23}]
    set last [expr {-$u0 - $pitch / 2.0 + max($l / 2.0 - 0.02, 0.145)}]
    foreach s_y {1 -1} {
        lrect m1 $cx $side [expr {$u0 - 0.9}] [expr {$cy + $s_y * $lo}] $last [expr {$cy + $s_y * $hi}]
    }
    lrect m1 $cx $side [expr {$u0 - 0.9}] [expr {$cy - $hi}] [expr {$u0 - 0.6}] [expr {$cy + $hi}]
    lrect m1 $cx $side [expr {$u0 - 0.97}] [expr {$cy - 0.3}] [expr {$u0 - 0.53}] [expr {$cy + 0.3}]
    lrect via1 $cx $side [expr {$u0 - 0.9}] [expr {$cy - 0.2}] [expr {$u0 - 0.6}] [expr {$cy + 0.2}]
    lrect m2 $cx $side [expr {$u0 - 0.97}] [expr {$cy - 0.3}] [expr {$u0 - 0.53}] [expr {$cy + 0.3}]
    riser_stub $g $cx $side [expr {$u0 - 0.75}] [expr {$cy - 0.2}] [expr {$cy + 0.2}]

    # terminals up to the channel
    # drain stubs keep three strips from any source stub, or leave past the
    # last strip where there are too few
    set sources {0}
    set drains {}
    if {$nf <= 2} {
        riser_stub $d $cx $side [expr {-$u0 + 0.5}] [expr {$cy + $inner}] [expr {$cy + $hw - 0.1}]
    } elseif {$nf < 12} {
        set drains [list [expr {$nf - 1}]]
    } else {
        set stride [expr {$nf >= 32 ? 16 : 8}]
        for {set i $stride} {$i <= $nf} {incr i $stride} {lappend sources $i}
        for {set i 3} {$i < $nf} {incr i $stride} {lappend drains $i}
    }
    foreach i $sources {
        riser_stub $s $cx $side [expr {$u0 + $i * $pitch}] [expr {$cy - $hw + 0.1}] [expr {$cy - $inner}]
    }
    foreach i $drains {
        riser_stub $d $cx $side [expr {$u0 + $i * $pitch}] [expr {$cy + $inner}] [expr {$cy + $hw - 0.1}]
    }

    # own well tied to the source where the first source stub crosses the ring
    if {$own} {
        set y1 [expr {$cy + $hw + $ring}]
        set y2 [expr {$y1 + 0.33}]
        lrect m1 $cx $side [expr {$u0 - 0.2}] [expr {$y1 - 0.05}] [expr {$u0 + 0.2}] [expr {$y2 + 0.05}]
        lrect via1 $cx $side [expr {$u0 - 0.15}] $y1 [expr {$u0 + 0.15}] $y2
        lrect m2 $cx $side [expr {$u0 - 0.2}] [expr {$y1 - 0.05}] [expr {$u0 + 0.2}] [expr {$y2 + 0.05}]
        lrect via2 $cx $side [expr {$u0 - 0.2}] $y1 [expr {$u0 + 0.2}] $y2
    }
}

proc mos_pair {type w l nf nets_p nets_n} {
    mos -1 $type $w $l $nf $nets_p
    mos 1 $type $w $l $nf $nets_n
}

# Shorted end dummies, two fingers, everything on the row's rail
proc dummies {type w l} {
    global row_rail row
    set r $row_rail($row)
    mos_pair $type $w $l 2 [list $r $r $r $r] [list $r $r $r $r]
}

# RESISTORS
# A group is one generated cell of nx strips. Links and terminals land on
# the strip pads in three bands: band 1 and 2 carry links, band 3 terminals.
proc res_group {side w l nx {jog 0}} {
    global row_y0 row_rail row
    set viagb [expr {$row_rail($row) eq "vss" ? 100 : 0}]
    set cell [strips $w $l $nx $viagb]
    set pitch [expr {$w + 0.48}]
    set hx [expr {$nx * $pitch / 2.0 + 0.535}]
    set hh [expr {$l / 2.0 + 2.855}]
    set cx [slot $side [expr {2 * $hx + $jog}]]
    if {$jog} {set cx [expr {$cx - $side * $jog / 2.0}]}
    set cy [expr {$row_y0($row) + $hh}]
    place $cell $cx $cy
    grow_row [expr {$cy + $hh}]
    set xs {}
    for {set k 0} {$k < $nx} {incr k} {
        lappend xs [expr {$cx + $side * ($k - ($nx - 1) / 2.0) * $pitch}]
    }
    dict create xs $xs w $w cy $cy l $l cx $cx hx $hx side $side
}

proc band_y {group end band} {
    set cy [dict get $group cy]
    set centre [expr {[dict get $group l] / 2.0 + 1.0}]
    set offset [lindex {0 -0.625 0.0 0.625} $band]
    set y [expr {$end eq "t" ? $cy + $centre + $offset : $cy - $centre - $offset}]
    list [expr {$y - 0.225}] [expr {$y + 0.225}]
}

proc pad_via {x w y1 y2} {
    set hv [expr {min($w / 2.0 - 0.12, 0.6)}]
    rect via1 [expr {$x - $hv}] $y1 [expr {$x + $hv}] $y2
}

proc res_link {ga ka gb kb end band} {
    set xa [lindex [dict get $ga xs] $ka]
    set xb [lindex [dict get $gb xs] $kb]
    lassign [band_y $ga $end $band] y1 y2
    pad_via $xa [dict get $ga w] $y1 $y2
    pad_via $xb [dict get $gb w] $y1 $y2
    set hv [expr {min([dict get $ga w] / 2.0 - 0.12, 0.6)}]
    rect m2 [expr {min($xa, $xb) - $hv}] $y1 [expr {max($xa, $xb) + $hv}] $y2
}

proc res_term {group k net} {
    set x [lindex [dict get $group xs] $k]
    lassign [band_y $group t 3] y1 y2
    pad_via $x [dict get $group w] $y1 $y2
    rect m2 [expr {$x - 0.3}] [expr {$y1 - 0.05}] [expr {$x + 0.3}] [expr {$y2 + 0.05}]
    rect via2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    stub $net $x $y1
}

# Bottom terminal of a lone strip, carried on m2 past the ring to its stub
proc res_term_bottom {group k net jog} {
    set x [lindex [dict get $group xs] $k]
    set side [dict get $group side]
    lassign [band_y $group b 3] y1 y2
    pad_via $x [dict get $group w] $y1 $y2
    set xj [expr {[dict get $group cx] + $side * ([dict get $group hx] + $jog / 2.0)}]
    rect m2 [expr {min($x, $xj) - 0.3}] [expr {$y1 - 0.05}] [expr {max($x, $xj) + 0.3}] [expr {$y2 + 0.05}]
    rect via2 [expr {$xj - 0.2}] $y1 [expr {$xj + 0.2}] $y2
    stub $net $xj $y1
}

# A resistor drawn as one strip. Each strip carries its own head resistance
# in the kit's model (about 345 ohm um over the width), so a resistor split
# into strips in series simulates high although LVS merges it.
proc res_strip {side w l top_net bottom_net} {
    set group [res_group $side $w $l 1 2.0]
    res_term $group 0 $top_net
    res_term_bottom $group 0 $bottom_net 2.0
}

# A resistor too long for a row, as two equal strips in series
proc res_pair_strips {side w l top_net end_net} {
    set group [res_group $side $w [expr {$l / 2.0}] 2]
    res_link $group 0 $group 1 b 1
    res_term $group 0 $top_net
    res_term $group 1 $end_net
}

# MIM CAPACITORS
# The top plate reaches the channel through an m4 tab and via3 1.6 um beyond
# the bottom plate, which must keep 1.34 um from unrelated m3 (capm.11); the
# bottom plate's stub leaves its m3 edge.
proc mim {side size top_net bottom_net} {
    global row_y0 row
    set cell [device cap_mim_m3_1 w $size l $size]
    set hx [expr {$size / 2.0 + 0.93}]
    set hh [expr {$size / 2.0 + 0.2}]
    set cx [slot $side [expr {2 * $hx}]]
    set cy [expr {$row_y0($row) + $hh + 0.6}]
    place $cell $cx $cy
    set edge [expr {$cy + $hh}]
    set xt [expr {$cx - $size / 2.0 + 0.3}]
    rect m4 [expr {$xt - 0.5}] [expr {$edge - 0.7}] [expr {$xt + 0.5}] [expr {$edge + 2.6}]
    rect m3 [expr {$xt - 0.5}] [expr {$edge + 1.6}] [expr {$xt + 0.5}] [expr {$edge + 2.6}]
    rect via3 [expr {$xt - 0.3}] [expr {$edge + 1.8}] [expr {$xt + 0.3}] [expr {$edge + 2.4}]
    stub $top_net $xt [expr {$edge + 1.8}]
    stub $bottom_net [expr {$cx + $size / 2.0 - 0.5}] [expr {$edge - 0.4}]
    grow_row [expr {$edge + 2.6}]
}

# ROWS

cellname create bb_amp
load bb_amp

# folding sinks, cross-coupled over two rows, with their degeneration
new_row vss
mos_pair nfet_01v8 10 1 60 {sink_p fold_p cm_in vss} {sink_n fold_n cm_in vss}
dummies nfet_01v8 10 1
res_strip -1 5.73 3.2 sink_p vss
res_strip 1 5.73 3.2 sink_n vss

new_row vss
mos_pair nfet_01v8 10 1 60 {sink_n fold_n cm_in vss} {sink_p fold_p cm_in vss}
dummies nfet_01v8 10 1
mos -1 nfet_01v8 8 1 2 {vss nbias nbias vss}
mos 1 nfet_01v8 8 1 2 {vss rep_gate_n nbias vss}
mos -1 nfet_01v8 7.15 1 2 {vss ab_p_bias nbias vss}
mos 1 nfet_01v8 2.5 1 1 {vss cm_tail nbias vss}

# shunt feedback, cascodes, class-AB NMOS, output NMOS and lead network
new_row vss
res_strip -1 1.41 14.35 gate_np outp
res_strip 1 1.41 14.35 gate_nn outn
mos_pair nfet_01v8_lvt 10 0.25 12 {fold_p gate_np casc_bias vss} {fold_n gate_nn casc_bias vss}
mos_pair nfet_01v8_lvt 10 0.5 8 {gate_np gate_pp ab_n_bias vss} {gate_nn gate_pn ab_n_bias vss}
mos_pair nfet_01v8_lvt 12 0.25 4 {vss outp gate_np vss} {vss outn gate_nn vss}
dummies nfet_01v8_lvt 12 0.25
mim -1 8.6 gate_np lead_p
mim 1 8.6 gate_nn lead_n
res_pair_strips -1 0.69 40 lead_p outn
res_pair_strips 1 0.69 40 lead_n outp
mos_pair nfet_01v8_lvt 4 0.5 1 {cm_tail cm_out cm_sense_up vss} {cm_tail cm_mirror vcm_up vss}
mos -1 nfet_01v8 3 0.5 1 {cb_r casc_bias casc_bias vss}
mos 1 nfet_01v8_lvt 2.88 0.25 1 {vss srv_n rep_gate_n vss}
mos -1 nfet_01v8_lvt 8.3 0.5 2 {rep_gate_n rep_top ab_n_bias vss}
mos 1 nfet_01v8_lvt 2.88 0.25 1 {vss rep_bot rep_bot vss}

# input pair, cross-coupled over two rows
new_row vdd
mos_pair pfet_01v8_lvt 10 0.5 120 {tail fold_p inp vdd} {tail fold_n inn vdd}
dummies pfet_01v8_lvt 10 0.5

new_row vdd
mos_pair pfet_01v8_lvt 10 0.5 120 {tail fold_n inn vdd} {tail fold_p inp vdd}
dummies pfet_01v8_lvt 10 0.5

# tail in two halves beside the pair, bias mirrors
new_row vdd
mos_pair pfet_01v8_lvt [expr {1350.0 / 140}] 0.5 70 {tail_s tail ibias vdd} {tail_s tail ibias vdd}
dummies pfet_01v8_lvt [expr {1350.0 / 140}] 0.5
set tail_res [res_group -1 9.04 0.6 1 2.0]
res_term $tail_res 0 tail_s
res_term_bottom $tail_res 0 vdd 2.0
mos 1 pfet_01v8_lvt 12 0.5 2 {ref_s ibias ibias vdd}
mos 1 pfet_01v8_lvt 10.15 0.5 2 {nref_s nbias ibias vdd}
mos -1 pfet_01v8_lvt 12 0.5 2 {cb_s casc_bias ibias vdd}
mos_pair pfet_01v8_lvt 2 0.5 1 {vdd cm_out cm_mirror vdd} {vdd cm_mirror cm_mirror vdd}

# top sources, class-AB PMOS, output PMOS, CMFB followers, servos
new_row vdd
mos_pair pfet_01v8_lvt [expr {232.0 / 24}] 0.5 24 {top_p gate_pp ibias vdd} {top_n gate_pn ibias vdd}
mos_pair pfet_01v8_lvt 10 0.35 20 {gate_pp gate_np ab_p_bias gate_pp} {gate_pn gate_nn ab_p_bias gate_pn}
mos_pair pfet_01v8_lvt 9 0.42 14 {vdd outp gate_pp vdd} {vdd outn gate_pn vdd}
dummies pfet_01v8_lvt 9 0.42
res_strip -1 3.8 3.3 top_p vdd
res_strip 1 3.8 3.3 top_n vdd
mos_pair pfet_01v8_lvt 12 0.5 2 {fol_s cm_sense_up ibias vdd} {fol_v vcm_up ibias vdd}
mos_pair pfet_01v8_lvt 4 0.35 1 {cm_sense_up vss cm_sense cm_sense_up} {vcm_up vss vcm vcm_up}
mos -1 pfet_01v8_lvt 9.25 0.5 2 {srv_n_s srv_n ibias vdd}
mos 1 pfet_01v8_lvt 12 0.5 2 {srv_p_s rep_gate_p ibias vdd}
mos -1 pfet_01v8_lvt 10 0.35 1 {vdd rep_top rep_top vdd}
mos 1 pfet_01v8_lvt 10.25 0.35 4 {rep_gate_p rep_bot ab_p_bias rep_gate_p}
mos -1 pfet_01v8_lvt 2 0.5 1 {ab_n_bias vss srv_n ab_n_bias}
mos 1 pfet_01v8_lvt 7.4 0.42 1 {vdd ab_p_bias rep_gate_p vdd}

# CMFB sense strips interleaved across the axis, bias resistors, servo capacitors
new_row vss
set sense_left [res_group -1 0.69 20 8]
set sense_right [res_group 1 0.69 20 8]
# Strips count from the axis out, RSENSEP on the odd ones, RSENSEN on the even
set chain_p {{L 7} {L 5} {L 3} {L 1} {R 1} {R 3} {R 5} {R 7}}
set chain_n {{L 6} {L 4} {L 2} {L 0} {R 0} {R 2} {R 4} {R 6}}
foreach chain [list $chain_p $chain_n] band {1 2} {
    for {set k 0} {$k < 7} {incr k} {
        lassign [lindex $chain $k] ga ka
        lassign [lindex $chain [expr {$k + 1}]] gb kb
        set end [expr {$k % 2 ? "t" : "b"}]
        res_link [expr {$ga eq "L" ? $sense_left : $sense_right}] $ka \
            [expr {$gb eq "L" ? $sense_left : $sense_right}] $kb $end $band
    }
}
res_term $sense_left 7 outp
res_term $sense_right 7 cm_sense
res_term $sense_left 6 cm_sense
res_term $sense_right 6 outn
res_pair_strips -1 0.69 40 ab_n_bias vdd
res_strip 1 0.69 17.7 cb_r vss
res_strip -1 0.92 9.69 ref_s vdd
res_strip 1 0.92 9.69 fol_s vdd
res_strip -1 0.92 9.69 fol_v vdd
res_strip 1 0.92 9.69 nref_s vdd
res_strip -1 0.92 9.69 cb_s vdd
res_strip 1 0.92 9.69 srv_n_s vdd
res_strip -1 0.92 9.69 srv_p_s vdd
mim -1 20 srv_n vss
mim 1 20 ab_p_bias vss

# CHANNELS, RISERS AND RAILS
set last_row $row
set ports {inp inn outp outn vcm ibias cm_out cm_in vdd vss}
set first_nets {fold_p fold_n gate_np gate_nn outp outn}
set axis_nets {fold_p fold_n tail inp inn sink_p sink_n}
set left_nets {outp gate_np gate_pp top_p}
set right_nets {outn gate_nn gate_pn top_n}

foreach item $stubs {
    lassign $item r net x y
    dict lappend channel_nets $r $net
    dict lappend net_channels $net $r
}

# risers: vdd and vss at both outer edges, the rest from the pools
foreach net {vdd vss} {
    set risers($net) [list [lindex $riser_pool(left) 0] [lindex $riser_pool(right) 0]]
    set riser_pool(left) [lrange $riser_pool(left) 1 end]
    set riser_pool(right) [lrange $riser_pool(right) 1 end]
}
foreach net [lsort [dict keys $net_channels]] {
    if {[info exists risers($net)]} continue
    set used [lsort -unique [dict get $net_channels $net]]
    if {[llength $used] < 2 && $net ni $ports} continue
    if {$net in $axis_nets} {
        set pool axis
    } elseif {$net in $left_nets} {
        set pool left
    } elseif {$net in $right_nets} {
        set pool right
    } else {
        set pool [expr {[llength $riser_pool(left)] >= [llength $riser_pool(right)] ? "left" : "right"}]
    }
    if {![llength $riser_pool($pool)]} {error "no riser left for $net in the $pool pool"}
    set risers($net) [list [lindex $riser_pool($pool) 0]]
    set riser_pool($pool) [lrange $riser_pool($pool) 1 end]
}

# tracks, channel by channel, then the next row's base
for {set r 0} {$r <= $last_row} {incr r} {
    set base [expr {$row_top($r) + 0.8}]
    set nets [lsort -unique [dict get $channel_nets $r]]
    set ordered {}
    foreach net $first_nets {if {$net in $nets} {lappend ordered $net}}
    foreach net $nets {if {$net ni $ordered} {lappend ordered $net}}
    set k 0
    foreach net $ordered {
        set yt [expr {$base + $k * $track_pitch}]
        set track_y($r,$net) $yt
        set xs {}
        foreach item $stubs {
            lassign $item sr snet x y
            if {$sr != $r || $snet ne $net} continue
            lappend xs $x
            rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$yt + 0.5}]
            rect via2 [expr {$x - 0.2}] [expr {$yt + 0.05}] [expr {$x + 0.2}] [expr {$yt + 0.45}]
        }
        if {[info exists risers($net)]} {
            set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
            set best {}
            foreach xr $risers($net) {
                if {$best eq "" || abs($xr - $centre) < abs($best - $centre)} {set best $xr}
            }
            lappend xs $best
            rect via2 [expr {$best - 0.2}] [expr {$yt + 0.05}] [expr {$best + 0.2}] [expr {$yt + 0.45}]
            lappend riser_ys($net) $yt
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        rect m2 $x1 $yt [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$yt + 0.5}]
        if {$net ni $ports} {
            box values ${x1}um ${yt}um [expr {$x1 + 0.3}]um [expr {$yt + 0.5}]um
            label $net c m2
        }
        incr k
    }
    set channel_top($r) [expr {$base + $k * $track_pitch}]
}

# supply rails under each row's guard rings, tied to both supply risers
for {set r 0} {$r <= $last_row} {incr r} {
    set y $row_y0($r)
    set net $row_rail($r)
    rect m1 -$half_width [expr {$y - 0.8}] $half_width [expr {$y + 0.3}]
    foreach x $risers($net) {
        rect via1 [expr {$x - 0.2}] [expr {$y - 0.6}] [expr {$x + 0.2}] [expr {$y + 0.1}]
        rect m2 [expr {$x - 0.3}] [expr {$y - 0.7}] [expr {$x + 0.3}] [expr {$y + 0.2}]
        rect via2 [expr {$x - 0.2}] [expr {$y - 0.6}] [expr {$x + 0.2}] [expr {$y + 0.1}]
    }
    lappend riser_ys($net) [expr {$y - 0.7}]
}

# risers, and the ports labelled on them; pairs share one height
set pairs {inp inn outp outn}
foreach {a b} $pairs {
    set low [expr {max([tcl::mathfunc::min {*}$riser_ys($a)], [tcl::mathfunc::min {*}$riser_ys($b)])}]
    set high [expr {min([tcl::mathfunc::max {*}$riser_ys($a)], [tcl::mathfunc::max {*}$riser_ys($b)])}]
    set port_y($a) [expr {($low + $high) / 2.0}]
    set port_y($b) $port_y($a)
}
foreach net [array names risers] {
    set ys $riser_ys($net)
    if {[info exists port_y($net)]} {lappend ys $port_y($net)}
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    if {$y2 - $y1 < 2.0} {set y2 [expr {$y1 + 2.0}]}
    foreach x $risers($net) {
        rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    }
    if {$net in $ports} {
        if {![info exists port_y($net)]} {set port_y($net) [expr {($y1 + $y2) / 2.0 - 0.5}]}
        set x [lindex $risers($net) 0]
        tag $net m3 [expr {$x - 0.2}] $port_y($net) [expr {$x + 0.2}] [expr {$port_y($net) + 1.0}] 1
    }
}

select top cell
puts "bb_amp bbox [box values]"
file mkdir [file dirname $out]
gds write $out
