package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. tools baseband.tcl]

set scratch [file join [file dirname [file normalize [info script]]] .. build tests baseband_cases]
file mkdir $scratch

# SYNTHETIC TABLES

# Writes a table sampled on an uneven grid. outputs holds {amplitude phase_deg}
# for each differential output; the RF node is (EMF/2)(1 + gamma).
proc write_table {name outputs {gamma {0.1 0.0}} {power 0.02} {f_rf 205e6}} {
    set pi [expr {acos(-1.0)}]
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle "time v(src) v(rf_in)"
    for {set j 0} {$j < 4} {incr j} {
        puts -nonewline $handle " v(bb_p$j) v(bb_n$j)"
    }
    puts $handle " p_supply"
    lassign $gamma gr gi
    set t [expr {$baseband::start - 10e-9}]
    set end [expr {$baseband::start + $baseband::window + 12e-9}]
    set step 0
    while {$t <= $end} {
        set wr [expr {2 * $pi * $f_rf * $t}]
        set source [expr {10e-3 * cos($wr)}]
        set node [expr {5e-3 * ((1 + $gr) * cos($wr) - $gi * sin($wr))}]
        set line [format "%.12e %.9e %.9e" $t $source $node]
        foreach output $outputs {
            lassign $output amplitude phase
            set v [expr {$amplitude * cos(2 * $pi * 5e6 * $t + $phase * $pi / 180.0)}]
            append line [format " %.9e %.9e" [expr {0.45 + $v / 2}] [expr {0.45 - $v / 2}]]
        }
        append line [format " %.9e" $power]
        puts $handle $line
        incr step
        set t [expr {$t + (($step % 3) ? 17e-12 : 23e-12)}]
    }
    close $handle
    return $path
}

proc balanced {amplitude {steps {45 45 45}}} {
    set phase 10.0
    set result [list [list $amplitude $phase]]
    foreach step $steps {
        set phase [expr {$phase + $step}]
        lappend result [list $amplitude $phase]
    }
    return $result
}

# KNOWN ANSWERS

test gain-known {0.1 V differential from a 10 mV EMF is 26.02 dB} -body {
    set table [baseband::read_table [write_table gain.dat [balanced 0.1]]]
    format %.2f [baseband::smallest [baseband::gains_db $table]]
} -result 26.02

test s11-known {a reflection of 0.1 is -20 dB, whatever its phase} -body {
    set a [baseband::read_table [write_table s11a.dat [balanced 0.1] {0.1 0.0}]]
    set b [baseband::read_table [write_table s11b.dat [balanced 0.1] {0.0 -0.1}]]
    list [format %.2f [baseband::s11_db $a 205e6]] [format %.2f [baseband::s11_db $b 205e6]]
} -result {-20.00 -20.00}

test s11-matched-vs-open {an open input reflects fully, 0 dB} -body {
    set table [baseband::read_table [write_table s11open.dat [balanced 0.1] {1.0 0.0}]]
    format %.2f [baseband::s11_db $table 205e6]
} -result 0.00

test power-known {20 mW of supply power reads 20 mW} -body {
    set table [baseband::read_table [write_table power.dat [balanced 0.1] {0.1 0.0} 0.02]]
    format %.3f [baseband::power_mw $table]
} -result 20.000

test sequence-exact {steps of exactly 45 degrees give no error} -body {
    set table [baseband::read_table [write_table sequence.dat [balanced 0.1]]]
    format %.2f [baseband::sequence_error_deg $table]
} -result 0.00

test sequence-one-step {one step of 40 degrees gives 5 degrees} -body {
    set table [baseband::read_table [write_table step40.dat [balanced 0.1 {45 40 45}]]]
    format %.2f [baseband::sequence_error_deg $table]
} -result 5.00

test sequence-swapped {a reversed sequence departs by 90 degrees} -body {
    set table [baseband::read_table [write_table swapped.dat [balanced 0.1 {-45 -45 -45}]]]
    format %.2f [baseband::sequence_error_deg $table]
} -result 90.00

# WORST OF SEVERAL, BOTH ORDERS

test gain-smallest-first {the smallest output is found when it comes first} -body {
    set outputs [list {0.05 10} {0.1 55} {0.1 100} {0.1 145}]
    set table [baseband::read_table [write_table low_first.dat $outputs]]
    format %.2f [baseband::smallest [baseband::gains_db $table]]
} -result 20.00

test gain-smallest-last {the smallest output is found when it comes last} -body {
    set outputs [list {0.1 10} {0.1 55} {0.1 100} {0.05 145}]
    set table [baseband::read_table [write_table low_last.dat $outputs]]
    format %.2f [baseband::smallest [baseband::gains_db $table]]
} -result 20.00

test rejection-worst-both-orders {the least rejected output sets the figure} -body {
    set reference [baseband::read_table [write_table ref.dat [balanced 0.1]]]
    set first [baseband::read_table [write_table tuned_a.dat [list {0.05 10} {0.02 55} {0.02 100} {0.02 145}]]]
    set last [baseband::read_table [write_table tuned_b.dat [list {0.02 10} {0.02 55} {0.02 100} {0.05 145}]]]
    list [format %.2f [baseband::rejection_db $reference $first]] \
         [format %.2f [baseband::rejection_db $reference $last]]
} -result {6.02 6.02}

test rejection-sign {a code that raises conversion gives a negative rejection} -body {
    set reference [baseband::read_table [write_table ref_low.dat [balanced 0.05]]]
    set tuned [baseband::read_table [write_table tuned_high.dat [balanced 0.1]]]
    format %.2f [baseband::rejection_db $reference $tuned]
} -result -6.02

# EIGENMODES

# Writes a table whose outputs carry tones in odd eigenmodes, each given as
# {k amplitude phase_deg}, output j of mode k at phase + k j 45 degrees. The
# source carries 205 MHz with reflection gamma and 605 MHz with reflection
# gamma_605.
proc write_modes {name tones {gamma {0.1 0.0}} {gamma_605 {0.5 0.5}}} {
    set pi [expr {acos(-1.0)}]
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle "time v(src) v(rf_in)"
    for {set j 0} {$j < 4} {incr j} {
        puts -nonewline $handle " v(bb_p$j) v(bb_n$j)"
    }
    puts $handle ""
    lassign $gamma gr gi
    lassign $gamma_605 hr hi
    set t [expr {$baseband::start - 10e-9}]
    set end [expr {$baseband::start + $baseband::window + 12e-9}]
    set step 0
    while {$t <= $end} {
        set w205 [expr {2 * $pi * 205e6 * $t}]
        set w605 [expr {2 * $pi * 605e6 * $t}]
        set source [expr {10e-3 * (cos($w205) + cos($w605))}]
        set node [expr {5e-3 * ((1 + $gr) * cos($w205) - $gi * sin($w205) + (1 + $hr) * cos($w605) - $hi * sin($w605))}]
        set line [format "%.12e %.9e %.9e" $t $source $node]
        for {set j 0} {$j < 4} {incr j} {
            set v 0.0
            foreach tone $tones {
                lassign $tone k amplitude phase
                set v [expr {$v + $amplitude * cos(2 * $pi * 5e6 * $t + ($phase + $k * $j * 45.0) * $pi / 180.0)}]
            }
            append line [format " %.9e %.9e" [expr {0.45 + $v / 2}] [expr {0.45 - $v / 2}]]
        }
        puts $handle $line
        incr step
        set t [expr {$t + (($step % 3) ? 11e-12 : 13e-12)}]
    }
    close $handle
    return $path
}

test mode-one {a balanced 45-degree sequence is mode 1 alone} -body {
    set table [baseband::read_table [write_table mode1.dat [balanced 0.1]]]
    set modes [baseband::modes $table]
    list [format %.2f [baseband::mode_gain_db $table 1]] \
         [lmap k {3 5 7} {expr {[baseband::magnitude [dict get $modes $k]] < 1e-6}}]
} -result {26.02 {1 1 1}}

test mode-two-tones {205 MHz in mode 1 and 605 MHz in mode 3 are read apart} -body {
    set table [baseband::read_table [write_modes two.dat {{1 0.1 10} {3 0.02 -70}}]]
    list [format %.2f [baseband::mode_gain_db $table 1 3]] [format %.2f [baseband::mode_gain_db $table 3 1]]
} -result {26.02 12.04}

test mode-unequal-outputs {mode 3 of uneven outputs is the mean of the four} -body {
    set tones {{3 0.02 0} {1 0.002 0}}
    set table [baseband::read_table [write_modes uneven.dat $tones]]
    format %.3f [expr {[baseband::magnitude [dict get [baseband::modes $table] 3]] * 1e3}]
} -result 20.000

test mode-wrong-sign {a tone in mode 5, the mirror of mode 3, fails as mode 3} -body {
    set table [baseband::read_table [write_modes mirror.dat {{1 0.1 0} {5 0.02 0} {3 0.001 0}}]]
    baseband::mode_gain_db $table 3 1
} -returnCodes error -result {mode 5 carries more than the tone's own mode 3}

test mode-wrong-seven {a tone in mode 7 fails as mode 3 when listed last too} -body {
    set table [baseband::read_table [write_modes seven.dat {{1 0.1 0} {3 0.001 0} {7 0.02 0}}]]
    baseband::mode_gain_db $table 3 1
} -returnCodes error -result {mode 7 carries more than the tone's own mode 3}

test mode-other-tone {the other tone's mode may be larger} -body {
    set table [baseband::read_table [write_modes other.dat {{1 0.1 0} {3 0.02 0}}]]
    list [catch {baseband::mode_gain_db $table 3} message] $message
} -result {1 {mode 1 carries more than the tone's own mode 3}}

test mode-even {an even mode fails} -body {
    set table [baseband::read_table [write_modes even.dat {{1 0.1 0}}]]
    baseband::mode_gain_db $table 2
} -returnCodes error -result {mode 2 is not an odd mode below 8}

test mode-rejection {mode 3 at 0.02 V against 0.005 V beside a 205 MHz tone is 12.04 dB} -body {
    set reference [baseband::read_table [write_modes ref3.dat {{3 0.02 30}}]]
    set deep [baseband::read_table [write_modes deep3.dat {{1 0.1 0} {3 0.005 -20}}]]
    set low [baseband::read_table [write_modes deep3low.dat {{1 0.1 0} {3 0.04 -20}}]]
    list [format %.2f [baseband::mode_rejection_db $reference $deep]] \
         [format %.2f [baseband::mode_rejection_db $reference $low]]
} -result {12.04 -6.02}

test s11-two-tones {S11 at 205 MHz ignores the 605 MHz tone and its reflection} -body {
    set a [baseband::read_table [write_modes s11two.dat {{1 0.1 0}} {0.1 0.0} {0.9 0.0}]]
    set b [baseband::read_table [write_modes s11twob.dat {{1 0.1 0}} {0.0 0.01} {-0.5 0.3}]]
    list [format %.2f [baseband::s11_db $a 205e6]] [format %.2f [baseband::s11_db $b 205e6]]
} -result {-20.00 -40.00}

test mode-no-tone {outputs without a baseband tone fail} -body {
    set table [baseband::read_table [write_modes silent.dat {}]]
    baseband::mode_gain_db $table 1
} -returnCodes error -result {mode 1 carries no baseband tone}

test command-line-rx605-two {rx605 with two tables fails} -body {
    set one [write_table rx605a.dat [balanced 0.1]]
    exec tclsh [file join [file dirname [info script]] .. tools baseband.tcl] rx605 $one $one
} -returnCodes error -match glob -result {*rx605 takes three tables*}

test command-line-rx605 {rx605 prints the deep-code figures from three tables} -body {
    set saved $baseband::start
    set baseband::start $baseband::start_rx605
    set reference [write_modes rx605_ref.dat {{3 0.02 30}}]
    set tuned [write_modes rx605_tuned.dat {{3 0.01 30}}]
    set deep [write_modes rx605_deep.dat {{1 0.1 0} {3 0.005 -20}}]
    set baseband::start $saved
    set output [exec tclsh [file join [file dirname [info script]] .. tools baseband.tcl] rx605 $reference $tuned $deep]
    lmap name {rejection_db rejection_deep_db gain_deep_db s11_deep_db} {
        regexp -line "^$name = (\\S+)$" $output -> value
        format %.2f $value
    }
} -result {6.02 12.04 26.02 -20.00}

# OUTPUT FIGURES

# Writes a table whose pairs each carry the 5 MHz tone with its second and
# third harmonics, a 200 MHz ripple, an offset and a common mode. A pair is a
# dict of amplitude, phase (deg), hd2 and hd3 (ratios to the tone), ripple
# (V), offset (V) and cm (V); missing entries take the defaults below.
proc write_pairs {name pairs} {
    set pi [expr {acos(-1.0)}]
    set defaults {amplitude 0.2 phase 10.0 hd2 0.0 hd3 0.0 ripple 0.0 offset 0.0 cm 0.45}
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle "time v(src) v(rf_in)"
    for {set j 0} {$j < 4} {incr j} {
        puts -nonewline $handle " v(bb_p$j) v(bb_n$j)"
    }
    puts $handle " p_supply"
    set t [expr {$baseband::start - 10e-9}]
    set end [expr {$baseband::start + $baseband::window + 12e-9}]
    set step 0
    while {$t <= $end} {
        set wr [expr {2 * $pi * 205e6 * $t}]
        set line [format "%.12e %.9e %.9e" $t [expr {10e-3 * cos($wr)}] [expr {5.5e-3 * cos($wr)}]]
        foreach pair $pairs j {0 1 2 3} {
            set pair [dict merge $defaults $pair]
            dict with pair {
                set w [expr {2 * $pi * 5e6 * $t + ($phase + 45.0 * $j) * $pi / 180.0}]
                set v [expr {$amplitude * (cos($w) + $hd2 * cos(2 * $w + 0.7) + $hd3 * sin(3 * $w - 0.4)) \
                             + $ripple * cos(2 * $pi * 200e6 * $t + 1.1) + $offset}]
            }
            append line [format " %.9e %.9e" [expr {$cm + $v / 2}] [expr {$cm - $v / 2}]]
        }
        append line " 0.02"
        puts $handle $line
        incr step
        set t [expr {$t + (($step % 3) ? 17e-12 : 23e-12)}]
    }
    close $handle
    return $path
}

proc same_pairs {pair} {
    return [list $pair $pair $pair $pair]
}

proc rounded {figures {digits 2}} {
    set result {}
    dict for {name value} $figures {
        lappend result $name [format %.${digits}f $value]
    }
    return $result
}

test outputs-known {ripple, offset, common mode and harmonics of one pair} -body {
    set pair {hd2 0.01 hd3 0.001 ripple 0.02 offset 0.01 cm 0.45}
    set table [baseband::read_table [write_pairs known.dat [same_pairs $pair]]]
    rounded [baseband::pair_figures $table 2] 3
} -result {lo_ripple_mv 20.000 offset_mv 10.000 cm_v 0.450 hd2_dbc -40.000 hd3_dbc -60.000}

test outputs-negative-offset {a negative offset keeps its sign on the pair and its size in the worst} -body {
    set table [baseband::read_table [write_pairs negative.dat [same_pairs {offset -0.0015}]]]
    list [format %.3f [dict get [baseband::pair_figures $table 0] offset_mv]] \
         [format %.3f [dict get [baseband::worst_outputs [baseband::output_figures $table]] offset_mv]]
} -result {-1.500 1.500}

test outputs-ripple-not-tone {a pair with no ripple reads none beside a large tone and offset} -body {
    set table [baseband::read_table [write_pairs clean.dat [same_pairs {amplitude 0.3 offset 0.005}]]]
    expr {[dict get [baseband::pair_figures $table 1] lo_ripple_mv] < 1e-3}
} -result 1

test outputs-silent {a pair without the baseband tone fails} -body {
    set table [baseband::read_table [write_pairs silent_pair.dat [list {} {} {amplitude 0.0} {}]]]
    baseband::output_figures $table
} -returnCodes error -result {output 2 has no baseband tone}

test outputs-worst-first {the worst pair comes first} -body {
    set pairs [list \
        {ripple 0.040 offset -0.003 cm 0.40 hd2 0.02 hd3 0.004} \
        {ripple 0.030 offset 0.001 cm 0.44 hd2 0.01 hd3 0.002} \
        {ripple 0.020 offset 0.002 cm 0.46 hd2 0.01 hd3 0.002} \
        {ripple 0.010 offset 0.0005 cm 0.50 hd2 0.005 hd3 0.001}]
    set table [baseband::read_table [write_pairs worst_first.dat $pairs]]
    rounded [baseband::worst_outputs [baseband::output_figures $table]]
} -result {lo_ripple_mv 40.00 offset_mv 3.00 cm_low_v 0.40 cm_high_v 0.50 hd2_dbc -33.98 hd3_dbc -47.96}

test outputs-worst-last {the worst pair comes last} -body {
    set pairs [list \
        {ripple 0.010 offset 0.0005 cm 0.50 hd2 0.005 hd3 0.001} \
        {ripple 0.020 offset 0.002 cm 0.46 hd2 0.01 hd3 0.002} \
        {ripple 0.030 offset 0.001 cm 0.44 hd2 0.01 hd3 0.002} \
        {ripple 0.040 offset -0.003 cm 0.40 hd2 0.02 hd3 0.004}]
    set table [baseband::read_table [write_pairs worst_last.dat $pairs]]
    rounded [baseband::worst_outputs [baseband::output_figures $table]]
} -result {lo_ripple_mv 40.00 offset_mv 3.00 cm_low_v 0.40 cm_high_v 0.50 hd2_dbc -33.98 hd3_dbc -47.96}

test command-line-rx205-outputs {rx205 prints the output figures of each pair and the worst} -body {
    set pairs [list {ripple 0.017} {ripple 0.037 offset 0.0021 cm 0.511} {cm 0.404 hd3 0.000631} {hd2 0.001}]
    set output [exec tclsh [file join [file dirname [info script]] .. tools baseband.tcl] rx205 [write_pairs rx205_outputs.dat $pairs]]
    lmap name {lo_ripple_out0_mv lo_ripple_out1_mv lo_ripple_mv offset_out1_mv offset_mv cm_out2_v cm_low_v cm_high_v
               hd2_out3_dbc hd3_out2_dbc hd2_dbc hd3_dbc} {
        if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
            error "no $name"
        }
        format %.2f $value
    }
} -result {17.00 37.00 37.00 2.10 2.10 0.40 0.40 0.51 -60.00 -64.00 -60.00 -64.00}

test outputs-missing-column {a table that lacks one output fails} -body {
    exec tclsh [file join [file dirname [info script]] .. tools baseband.tcl] rx205 \
        [file join [file dirname [info script]] cases baseband_no_bb_n3.dat]
} -returnCodes error -match glob -result {*table has no column v(bb_n3)}

test outputs-garbled {a table with a garbled output value fails} -body {
    exec tclsh [file join [file dirname [info script]] .. tools baseband.tcl] rx205 \
        [file join [file dirname [info script]] cases baseband_garbled.dat]
} -returnCodes error -match glob -result {*line 3: '0.4x7' is not a number}

# LO OF THE RUN

proc run_rx205 {path f_lo} {
    set saved [array get ::env SIGNOFF_F_LO]
    set ::env(SIGNOFF_F_LO) $f_lo
    set status [catch {exec tclsh [file join [file dirname [info script]] .. tools baseband.tcl] rx205 $path} output]
    unset ::env(SIGNOFF_F_LO)
    array set ::env $saved
    return -code [expr {$status ? "error" : "ok"}] $output
}

proc printed {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name"
    }
    return [format %.2f $value]
}

test lo-env-s11 {S11 is read 5 MHz above the LO that the run sets} -body {
    set low [write_table lo180.dat [balanced 0.1] {0.1 0.0} 0.02 185e6]
    set high [write_table lo220.dat [balanced 0.1] {0.0 0.01} 0.02 225e6]
    list [printed [run_rx205 $low 180e6] s11_db] [printed [run_rx205 $high 2.2e8] s11_db]
} -result {-20.00 -40.00}

test lo-env-wrong {a tone 5 MHz above another LO is not read as a match} -body {
    run_rx205 [write_table lo180wrong.dat [balanced 0.1] {0.1 0.0} 0.02 185e6] 2.2e8
} -returnCodes error -match glob -result {*the source carries * V, not the EMF of 0.01 V, at 2.25e+08 Hz*}

test lo-default {without SIGNOFF_F_LO the tone is read at 205 MHz} -body {
    set path [write_table lo200.dat [balanced 0.1] {0.1 0.0} 0.02 185e6]
    catch {exec tclsh [file join [file dirname [info script]] .. tools baseband.tcl] rx205 $path} output
    string match {*not the EMF of 0.01 V, at 2.05e+08 Hz*} $output
} -result 1

test lo-env-garbled {an LO that is not a frequency fails} -body {
    run_rx205 [write_table lo_garbled.dat [balanced 0.1]] 2x8
} -returnCodes error -match glob -result {*SIGNOFF_F_LO '2x8' is not an LO frequency in Hz*}

# BROKEN INPUTS

test missing-file {a missing table fails} -body {
    baseband::read_table [file join $scratch no_such.dat]
} -returnCodes error -match glob -result {no table at *}

test garbled-number {a garbled value fails} -body {
    set path [file join $scratch garbled.dat]
    set handle [open $path w]
    puts $handle "time v(src)\n1e-9 0.1\n2e-9 0.x2\n3e-9 0.3"
    close $handle
    baseband::read_table $path
} -returnCodes error -match glob -result {*is not a number}

test short-row {a row with a missing value fails} -body {
    set path [file join $scratch short.dat]
    set handle [open $path w]
    puts $handle "time v(src) v(rf_in)\n1e-9 0.1 0.2\n2e-9 0.1\n3e-9 0.3 0.1"
    close $handle
    baseband::read_table $path
} -returnCodes error -match glob -result {*has 2 values for 3 columns}

test missing-column {a table without the outputs fails} -body {
    set path [file join $scratch nocolumn.dat]
    set handle [open $path w]
    puts $handle "time v(src) v(rf_in)\n1e-9 0.1 0.2\n2e-9 0.1 0.2\n3e-9 0.3 0.1"
    close $handle
    baseband::gains_db [baseband::read_table $path]
} -returnCodes error -result {table has no column v(bb_p0)}

test short-window {a run that stops before the window ends fails} -body {
    set times {0 100e-9 350e-9}
    baseband::phasor $times {0 0 0} 5e6 200e-9 200e-9
} -returnCodes error -match glob -result {data cover*}

test command-line-missing {the command fails without its table} -body {
    exec tclsh [file join [file dirname [info script]] .. tools baseband.tcl] rx205 [file join $scratch none.dat]
} -returnCodes error -match glob -result {*no table at*}

cleanupTests
