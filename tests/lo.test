package require tcltest
namespace import ::tcltest::*

set tool [file join [file dirname [file normalize [info script]]] .. tools lo.tcl]
source $tool

set scratch [file join [file dirname [file normalize [info script]]] .. build tests lo_cases]
file mkdir $scratch

# SYNTHETIC WAVEFORMS

# A pulse train of 0 to vmax that crosses level on its way up at rise + n*period
# and on its way down at fall + n*period, with straight 40 ps edges
proc train {t rise fall period level {vmax 1.8}} {
    set slope [expr {$vmax / 40e-12}]
    set width [expr {fmod($fall - $rise + 2 * $period, $period)}]
    set x [expr {fmod($t - $rise + 100 * $period, $period)}]
    if {$x <= $width} {
        set v [expr {$level + $slope * min($x, $width - $x)}]
    } else {
        set v [expr {$level - $slope * min($x - $width, $period - $x)}]
    }
    return [expr {min($vmax, max(0.0, $v))}]
}

# Writes columns given as {name script} pairs, each script evaluated with t
# set, on an uneven grid of 3 to 5 ps
proc write_table {name t0 t1 columns} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle "time [join [dict keys $columns]]"
    set lambdas [lmap script [dict values $columns] {list t $script}]
    set t $t0
    set step 0
    while {$t <= $t1} {
        set line [format %.12e $t]
        foreach lambda $lambdas {
            append line [format " %.9e" [apply $lambda $t]]
        }
        puts $handle $line
        incr step
        set t [expr {$t + 1e-12 * (3 + $step % 3)}]
    }
    close $handle
    return $path
}

# Ring outputs over the last turn. starts holds the rising edges of one pulse
# in units of 625 ps; a pulse stays high for width slots (one unless given)
# and every output takes it in turn. stuck lists outputs held at the supply.
proc write_ring {name starts {stuck {}} {supply 1.8} {slot 625e-12} {width 1.0}} {
    set columns [dict create v(vdd) "return $supply"]
    for {set j 0} {$j < 8} {incr j} {
        if {$j in $stuck} {
            dict set columns v(lo$j) "return $supply"
            continue
        }
        set body {set v 0.0}
        foreach start $starts {
            set rise [expr {(($start + $j) % 8) * $slot + 7e-12}]
            set fall [expr {$rise + $width * $slot}]
            append body "\nset v \[expr {max(\$v, \[train \$t $rise $fall [expr {8 * $slot}] [expr {$supply / 2}] $supply\])}\]"
        }
        append body "\nreturn \$v"
        dict set columns v(lo$j) $body
    }
    return [write_table $name 45e-9 51e-9 $columns]
}

# LO path with clock edges, LO pulses and gate edges given in ps after 21 ns.
# clk_p rises at 100 and falls at 100 + high_p; clk_n falls at 100 + skew_r
# and rises at 100 + high_p + skew_f. overlaps lists, for each gate j, how
# long gate j stays above the switch level after gate j+1 rises.
proc write_phase {name {high_p 625} {skew_r 0} {skew_f 0} {overlaps {-20 -20 -20 -20 -20 -20 -20 -20}} {lo1_width 625}} {
    set base 21e-9
    set p_rise [expr {$base + 100e-12}]
    set p_fall [expr {$p_rise + $high_p * 1e-12}]
    set n_fall [expr {$p_rise + $skew_r * 1e-12}]
    set n_rise [expr {$p_fall + $skew_f * 1e-12}]
    set columns [dict create v(vdd) {return 1.8}]
    dict set columns v(clk_p) "train \$t $p_rise $p_fall 1.25e-9 0.9"
    dict set columns v(clk_n) "train \$t $n_rise $n_fall 1.25e-9 0.9"
    set lo0_rise [expr {$base + 300e-12}]
    set lo1_rise [expr {$lo0_rise + 625e-12}]
    dict set columns v(lo0) "train \$t $lo0_rise [expr {$lo0_rise + 625e-12}] 5e-9 0.9"
    dict set columns v(lo1) "train \$t $lo1_rise [expr {$lo1_rise + $lo1_width * 1e-12}] 5e-9 0.9"
    for {set j 0} {$j < 8} {incr j} {
        set rise [expr {$base + 500e-12 + $j * 625e-12}]
        set fall [expr {$rise + 625e-12 + [lindex $overlaps $j] * 1e-12}]
        dict set columns v(xmixer.gate$j) "train \$t $rise $fall 5e-9 $lo::gate_level"
    }
    return [write_table $name 20e-9 27e-9 $columns]
}

proc figures {pairs} {
    set result {}
    foreach {name value} $pairs {
        lappend result $name [format %.1f $value]
    }
    return $result
}

# PULSE COUNT

test pulses-one {one pulse in the ring counts 1} -body {
    format %.3f [lo::pulses [table::read [write_ring one.dat {0}]]]
} -result 1.000

test pulses-two {two pulses, two or four stages apart, count 2} -body {
    list [format %.3f [lo::pulses [table::read [write_ring two_a.dat {0 2}]]]] \
         [format %.3f [lo::pulses [table::read [write_ring two_b.dat {1 5}]]]]
} -result {2.000 2.000}

test pulses-two-cut {two pulses cut to 60 and 40 percent of a slot count 2, one cut pulse does not count 1} -body {
    list [format %.3f [lo::pulses [table::read [write_ring cut_a.dat {1 3} {} 1.8 625e-12 0.6]]]] \
         [format %.3f [lo::pulses [table::read [write_ring cut_b.dat {1 5} {} 1.8 625e-12 0.4]]]] \
         [format %.3f [lo::pulses [table::read [write_ring cut_one.dat {1} {} 1.8 625e-12 0.4]]]]
} -result {2.000 2.000 0.400}

test pulses-three-cut {three pulses cut to half a slot count 3} -body {
    format %.3f [lo::pulses [table::read [write_ring cut_three.dat {1 3 5} {} 1.8 625e-12 0.5]]]
} -result 3.000

test pulses-none {a ring with every output low counts 0} -body {
    format %.3f [lo::pulses [table::read [write_ring none.dat {}]]]
} -result 0.000

test pulses-stuck {an output stuck high gives the high fraction summed over the outputs} -body {
    format %.3f [lo::pulses [table::read [write_ring stuck.dat {0} {3}]]]
} -result 1.875

test pulses-all-high {every output stuck high counts 8} -body {
    format %.3f [lo::pulses [table::read [write_ring high.dat {} {0 1 2 3 4 5 6 7}]]]
} -result 8.000

test pulses-ramped-supply {the threshold follows the supply at the end of the run} -body {
    format %.3f [lo::pulses [table::read [write_ring low_supply.dat {0} {} 1.2]]]
} -result 1.000

test pulses-dead-supply {a supply at 0 V fails} -body {
    lo::pulses [table::read [write_ring dead.dat {0} {} 0.0]]
} -returnCodes error -match glob -result {the supply is at 0*}

# CLOCK AND GATE TIMING

test phase-known {balanced clocks, 625 ps pulses, 20 ps gaps between gates} -body {
    figures [lo::phase [table::read [write_phase balanced.dat]]]
} -result {skew_ps 0.0 duty_pct 50.0 duty_pct 50.0 pulse_ps 625.0 pulse_ps 625.0 period_ns 5.0 overlap_ps -20.0 least_overlap_ps -20.0}

test phase-duty {clk_p high for 600 ps of 1250 ps is 48 %, clk_n then 52 %} -body {
    figures [lrange [lo::phase [table::read [write_phase duty.dat 600]]] 0 5]
} -result {skew_ps 0.0 duty_pct 48.0 duty_pct 52.0}

test phase-pulse-order {the width of lo0 is printed before that of lo1} -body {
    figures [lrange [lo::phase [table::read [write_phase widths.dat 625 0 0 {-20 -20 -20 -20 -20 -20 -20 -20} 600]]] 6 9]
} -result {pulse_ps 625.0 pulse_ps 600.0}

test skew-worst-rising {a 12 ps skew at the rising edge of clk_p outweighs 5 ps at the falling one} -body {
    figures [lrange [lo::phase [table::read [write_phase skew_a.dat 625 12 -5]]] 0 1]
} -result {skew_ps 12.0}

test skew-worst-falling {a 12 ps skew at the falling edge of clk_p outweighs 5 ps at the rising one} -body {
    figures [lrange [lo::phase [table::read [write_phase skew_b.dat 625 -5 12]]] 0 1]
} -result {skew_ps 12.0}

test overlap-worst-first {an overlap of the first pair outweighs the gaps} -body {
    set table [table::read [write_phase overlap_a.dat 625 0 0 {15 -20 -30 -20 -20 -20 -20 -40}]]
    figures [lrange [lo::phase $table] end-3 end]
} -result {overlap_ps 15.0 least_overlap_ps -40.0}

test overlap-worst-wrap {an overlap from gate 7 onto gate 0 is found} -body {
    set table [table::read [write_phase overlap_b.dat 625 0 0 {-40 -20 -30 -20 -20 -20 -20 15}]]
    figures [lrange [lo::phase $table] end-3 end]
} -result {overlap_ps 15.0 least_overlap_ps -40.0}

test overlap-gap-sign {the largest of eight gaps is the least negative} -body {
    set table [table::read [write_phase gaps.dat 625 0 0 {-40 -35 -30 -25 -50 -45 -60 -55}]]
    figures [lrange [lo::phase $table] end-3 end]
} -result {overlap_ps -25.0 least_overlap_ps -60.0}

test gap-widest-first {a 70 ps gap after gate 0 outweighs narrower ones} -body {
    set table [table::read [write_phase gap_a.dat 625 0 0 {-70 -10 -12 -8 -10 -10 -10 -5}]]
    figures [lrange [lo::phase $table] end-3 end]
} -result {overlap_ps -5.0 least_overlap_ps -70.0}

test gap-widest-wrap {a 70 ps gap from gate 7 onto gate 0 is found} -body {
    set table [table::read [write_phase gap_b.dat 625 0 0 {-5 -10 -12 -8 -10 -10 -10 -70}]]
    figures [lrange [lo::phase $table] end-3 end]
} -result {overlap_ps -5.0 least_overlap_ps -70.0}

# BROKEN INPUTS

test phase-no-edge {a clock that never switches fails} -body {
    set path [write_table flat.dat 20e-9 27e-9 [dict create v(vdd) {return 1.8} v(clk_p) {return 0.0} \
        v(clk_n) {return 1.8} v(lo0) {return 0} v(lo1) {return 0}]]
    lo::phase [table::read $path]
} -returnCodes error -match glob -result {no rise through*}

test pulses-missing-output {a table without lo7 fails} -body {
    set path [write_table six.dat 45e-9 51e-9 [dict create v(vdd) {return 1.8} v(lo0) {return 0} v(lo1) {return 0} \
        v(lo2) {return 0} v(lo3) {return 0} v(lo4) {return 0} v(lo5) {return 0} v(lo6) {return 0}]]
    lo::pulses [table::read $path]
} -returnCodes error -result {table has no column v(lo7)}

test command-line-garbled {the command fails on a garbled table} -body {
    set path [file join $scratch garbled.dat]
    set handle [open $path w]
    puts $handle "time v(vdd) v(clk_p)\n1e-9 1.8 0.1\n2e-9 1.8 0.x2\n3e-9 1.8 0.3"
    close $handle
    exec tclsh $tool phase $path
} -returnCodes error -match glob -result {*is not a number}

test command-line-missing {the command fails when a starting state has no table} -body {
    exec tclsh $tool startup [write_ring present.dat {0}] [file join $scratch absent.dat]
} -returnCodes error -match glob -result {*no table at*}

test command-line-prints {the command prints one pulses line per table} -body {
    exec tclsh $tool startup [write_ring first.dat {0}] [write_ring second.dat {0 4}]
} -result "pulses = 1.0000\npulses = 2.0000"

# LO OF THE RUN

proc with_lo {f_lo script} {
    set ::env(SIGNOFF_F_LO) $f_lo
    set status [catch {uplevel 1 $script} result]
    unset ::env(SIGNOFF_F_LO)
    return -code [expr {$status ? "error" : "ok"}] $result
}

test lo-env-turn {a 180 MHz ring counts one pulse over its own LO period} -body {
    set path [write_ring slow.dat {0} {} 1.8 [expr {1.0 / (8 * 180e6)}]]
    list [with_lo 180e6 {exec tclsh $tool startup $path}] [exec tclsh $tool startup $path]
} -result {{pulses = 1.0000} {pulses = 0.8750}}

test lo-env-windows {the turn and the start of the phase measures follow the LO} -body {
    with_lo 1.8e8 {
        exec tclsh << "source $tool; lo::lo_from_environment; puts \[format {%.3f %.3f} \[expr {\$lo::turn * 1e9}\] \[expr {\$lo::after * 1e9}\]\]"
    }
} -result {5.556 23.333}

test lo-env-garbled {an LO that is not a frequency fails} -body {
    with_lo 18O {exec tclsh $tool startup [write_ring garbled_lo.dat {0}]}
} -returnCodes error -match glob -result {*SIGNOFF_F_LO '18O' is not an LO frequency in Hz*}

# EVEN REGISTER CLEARED

# held_b of register 4 starting at start_v and rising through half supply
# on a 40 ps edge centred at cross seconds
proc write_held {name start_v cross {supply 1.8}} {
    set lambda [format {expr {%s + (%s - %s) * min(1.0, max(0.0, ($t - %s + 20e-12) / 40e-12))}} \
        $start_v $supply $start_v $cross]
    write_table $name 0 2e-9 [dict create v(vdd) "return $supply" v(xring.xreg4.held_b) "return \[$lambda\]"]
}

test cleared-known {a state overwritten 150 ps into the run reads 150 ps} -body {
    format %.1f [lo::cleared [table::read [write_held cleared_150.dat 0.0 150e-12]]]
} -result 150.0

test cleared-later {a later overwrite reads later, so a swapped edge cannot pass} -body {
    format %.1f [lo::cleared [table::read [write_held cleared_900.dat 0.0 900e-12]]]
} -result 900.0

test cleared-low-supply {the half-supply level follows the supply} -body {
    format %.1f [lo::cleared [table::read [write_held cleared_low.dat 0.0 300e-12 1.62]]]
} -result 300.0

test cleared-not-set {a register that starts clear fails rather than reading zero} -body {
    lo::cleared [table::read [write_held cleared_none.dat 1.8 150e-12]]
} -returnCodes error -match glob -result {held_b of register 4 starts at*}

test cleared-never {a state that is never overwritten fails} -body {
    lo::cleared [table::read [write_held cleared_never.dat 0.0 5e-9]]
} -returnCodes error -match glob -result {no rise through*}

test cleared-missing-column {a table without held_b fails} -body {
    lo::cleared [table::read [write_ring plain.dat {0}]]
} -returnCodes error -result {table has no column v(xring.xreg4.held_b)}

test command-line-cleared {the command prints the cleared time} -body {
    exec tclsh $tool cleared [write_held cleared_cli.dat 0.0 150e-12]
} -result "even_cleared_ps = 150.0"

cleanupTests
