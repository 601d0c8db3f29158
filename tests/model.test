package require tcltest
namespace import ::tcltest::*

set tests_folder [file dirname [file normalize [info script]]]
set tool [file join $tests_folder .. tools model.tcl]
source $tool

set cases [file join $tests_folder cases model]
set scratch [file join $tests_folder .. build tests model_cases]
file mkdir $scratch

proc write_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# RUN DECKS

test inline-nested {includes are written in place, nested ones from their own folder} -body {
    set lines [model::inline [file join $cases deck.sp]]
    list [lindex $lines 0] [llength [lsearch -all -regexp $lines {^\.include}]] \
        [expr {".param r_value = 1k" in $lines}] [expr {".param c_value = 1p" in $lines}]
} -result {{deck: title line of a test deck} 0 1 1}

test deck-title-first {the title stays first, then header and cells} -body {
    set text [model::deck_of [file join $cases deck.sp] /h/header.spice /h/cells.spice]
    lrange [split $text \n] 0 2
} -result {{deck: title line of a test deck} {.include /h/header.spice} {.include /h/cells.spice}}

test inline-missing {a missing include fails} -body {
    model::inline [file join $cases broken.sp]
} -returnCodes error -match glob -result {no deck at */parts/absent.inc}

test replace-known {one line of the deck is replaced} -body {
    model::replace_line "title\ntran 50p 327n 123n\n.end" {tran 50p 327n 123n} {tran 50p 252n 48n}
} -result "title\ntran 50p 252n 48n\n.end"

test replace-missing {a deck without the line fails} -body {
    model::replace_line "title\ntran 50p 300n 100n\n.end" {tran 50p 327n 123n} {tran 50p 252n 48n}
} -returnCodes error -result {the deck holds 'tran 50p 327n 123n' 0 times, not once}

test replace-twice {a deck with the line twice fails} -body {
    model::replace_line "tran 1n 2n\ntran 1n 2n" {tran 1n 2n} {tran 1n 3n}
} -returnCodes error -result {the deck holds 'tran 1n 2n' 2 times, not once}

test replace-rx205 {the rx205 deck holds its tran line once} -body {
    set text [join [model::inline [file join $tests_folder .. benches rx205.sp]] \n]
    llength [split [model::replace_line $text {tran 50p 327n 123n} {tran 50p 252n 48n}] \n]
} -match regexp -result {^[0-9]+$}

test run-exit-status {a child that exits non-zero fails the bench} -body {
    model::run false $scratch {sh -c {exit 3}}
} -returnCodes error -match glob -result {false failed:*}

test run-error-line {an ngspice error line fails the bench} -body {
    model::run noisy $scratch {sh -c {echo "Error: unknown subckt: bb_amp"}}
} -returnCodes error -result {noisy failed: Error: unknown subckt: bb_amp}

test run-cpu {the CPU time of a child is added} -body {
    set before $model::cpu_seconds
    model::run busy $scratch {sh -c {i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done}}
    expr {$model::cpu_seconds > $before}
} -result 1

# PARSING

test printed-known {a printed value is found by its whole name} -body {
    model::printed "a_h3_1x = 3\na_h3_1 = 2.686600e+01\n" a_h3_1
} -result 2.686600e+01

test printed-missing {a missing value fails} -body {
    model::printed "a_h3_5 = 25\n" a_h3_1
} -returnCodes error -result {no a_h3_1 in the output}

test printed-garbled {a garbled value fails} -body {
    model::printed "vn_nv = nan\n" vn_nv
} -returnCodes error -result {vn_nv 'nan' is not a number}

# CB of 60 pF at 5 MHz, Cac of 100 pF carrying 2 mA at 200 MHz
proc write_caps {cb_pf cac_pf} {
    set pi [expr {acos(-1.0)}]
    set z [expr {1.0 / (2.0 * $pi * 5e6 * $cb_pf * 1e-12)}]
    set cb [write_file cb.dat [format "frequency v(bi0) v(bi0)\n5e6 %.12e %.12e" [expr {0.01 * $z}] [expr {-$z}]]]
    set drop [expr {2e-3 / (2.0 * $pi * 200e6 * $cac_pf * 1e-12)}]
    set cac [write_file cac.dat [format "frequency i(vtone) i(vtone) v(rf_in) v(rf_in) v(xcore.rf) v(xcore.rf)\n2e8 0 -2e-3 0.9 0.1 %.12e 0.1" [expr {0.9 + $drop}]]]
    return [list [table::read $cb 1] [table::read $cac 1]]
}

test capacitors-known {60 pF and 100 pF} -body {
    lmap value [model::capacitors_pf {*}[write_caps 60 100]] {format %.2f $value}
} -result {60.00 100.00}

test capacitors-order {CB and Cac come out in order} -body {
    lmap value [model::capacitors_pf {*}[write_caps 100 60]] {format %.2f $value}
} -result {100.00 60.00}

test capacitors-quiet {a node without a tone fails} -body {
    model::capacitors_pf [table::read [write_file q.dat "frequency v(bi0) v(bi0)\n5e6 0 0"] 1] \
        [lindex [write_caps 60 100] 1]
} -returnCodes error -result {bi0 carries no tone}

test resistor-noisy {a leg with its full thermal noise reads 1} -body {
    set r 62.5e3
    set vn [expr {sqrt(4 * 1.380649e-23 * 300.15 * $r) * 0.5}]
    format %.4f [model::resistor_noise_ratio $r $vn 27]
} -result 1.0000

test resistor-half {a leg at half its thermal power reads 0.7071} -body {
    set r 30e3
    set vn [expr {sqrt(2 * 1.380649e-23 * 233.15 * $r) * 62.5e3 / 92.5e3}]
    format %.4f [model::resistor_noise_ratio $r $vn -40]
} -result 0.7071

test resistor-open {a leg that reads no resistance fails} -body {
    model::resistor_noise_ratio 0 1e-8 27
} -returnCodes error -result {the leg resistor reads 0 Ohm}

test network-noise-kept {a noisy resistor keeps the .noise current as it is} -body {
    format %.4e [model::network_noise 1.8549e-12 2.0783e-4 27 1.0]
} -result 1.8549e-12

test network-noise-added {a noiseless resistor gets 4kT G added} -body {
    format %.4e [model::network_noise 0.1e-12 2.0783e-4 27 0.0]
} -result 1.8588e-12

test network-noise-ratio {a ratio far above 1 is refused} -body {
    model::network_noise 1e-12 2e-4 27 2.0
} -returnCodes error -result {resistor noise ratio 2.0 is out of range}

test swing-known {half the span of the transfer} -body {
    set table [table::read [write_file sw.dat "v-sweep out_h3_1 out_h3_5\n-0.2 -0.7 -0.5\n0 0.01 0\n0.2 0.9 0.6"]]
    list [format %.3f [model::swing_v $table out_h3_1]] [format %.3f [model::swing_v $table out_h3_5]]
} -result {0.800 0.550}

# Rapp's limiter of swing 0.8 V, knee 3 and gain 25, swept in 1 mV steps
proc write_rapp {name gain limit sharpness} {
    set lines [list "v-sweep out_h3_1"]
    for {set i -200} {$i <= 200} {incr i} {
        set x [expr {$i * 1e-3}]
        set u [expr {$gain * $x}]
        lappend lines [format "%.6e %.9e" $x [expr {$u / (1.0 + (abs($u) / $limit) ** (2.0 * $sharpness)) ** (0.5 / $sharpness)}]]
    }
    return [write_file $name [join $lines \n]]
}

test knee-known {the knee of a Rapp transfer comes back} -body {
    list [format %.2f [model::knee [table::read [write_rapp rapp3.dat 25.0 0.8 3.0]] out_h3_1]] \
         [format %.2f [model::knee [table::read [write_rapp rapp6.dat 25.0 0.8 6.0]] out_h3_1]]
} -result {3.00 6.00}

test knee-tanh {a tanh transfer has a knee of 1.27} -body {
    set lines [list "v-sweep out_h3_1"]
    for {set i -200} {$i <= 200} {incr i} {
        lappend lines [format "%.6e %.9e" [expr {$i * 1e-3}] [expr {0.8 * tanh(25.0 * $i * 1e-3 / 0.8)}]]
    }
    format %.2f [model::knee [table::read [write_file tanh.dat [join $lines \n]]] out_h3_1]
} -result 1.27

test knee-linear {a transfer that never bends fails} -body {
    model::knee [table::read [write_file linear.dat "v-sweep out_h3_1\n-0.2 -0.8\n-0.1 -0.4\n0 0\n0.1 0.4\n0.2 0.8"]] out_h3_1
} -returnCodes error -result {the transfer out_h3_1 has no knee}

test swing-flat {a transfer that never crosses zero fails} -body {
    model::swing_v [table::read [write_file flat.dat "v-sweep out_h3_1\n-0.2 0.3\n0.2 0.4"]] out_h3_1
} -returnCodes error -result {the transfer out_h3_1 does not cross zero}

# Gates of eight phases, each high for width of its 625 ps slot, sampled
# every 5 ps, and a switch of 10 mS per volt above 0.5 V
proc write_gates {width} {
    set lines [list "time [join [lmap p {0 1 2 3 4 5 6 7} {set p v(xmixer.gate$p)}]]"]
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 5e-12}]
        set row [list $t]
        for {set p 0} {$p < 8} {incr p} {
            set start [expr {$p * 625e-12}]
            set phase [expr {fmod($t - $start + 5e-9, 5e-9)}]
            lappend row [expr {$phase < $width ? 1.8 : 0.0}]
        }
        lappend lines [join $row " "]
    }
    return [table::read [write_file gates.dat [join $lines \n]]]
}

proc write_switch {} {
    set lines {"v-sweep g_switch"}
    for {set i 0} {$i <= 44} {incr i} {
        set v [expr {$i * 0.05}]
        lappend lines "$v [expr {$v > 0.5 ? 0.1 * ($v - 0.5) : 0.0}]"
    }
    return [table::read [write_file switch.dat [join $lines \n]]]
}

test on-fraction-full {pulses as wide as their slot conduct for all of it} -body {
    set fraction [model::on_fraction [write_gates 625e-12] [write_switch] 1.8 8 2e-9 7e-9]
    expr {abs($fraction - 1.0) < 0.015}
} -result 1

test on-fraction-short {pulses of 500 ps conduct for 0.8 of the slot} -body {
    set fraction [model::on_fraction [write_gates 500e-12] [write_switch] 1.8 8 2e-9 7e-9]
    expr {abs($fraction - 0.8) < 0.015}
} -result 1

test on-fraction-window {a window past the table fails} -body {
    model::on_fraction [write_gates 500e-12] [write_switch] 1.8 8 6e-9 11e-9
} -returnCodes error -result {the gate table does not cover 6e-09 to 1.1e-08 s}

test on-fraction-missing-gate {a missing gate column fails} -body {
    model::on_fraction [table::read [write_file g1.dat "time v(xmixer.gate0)\n0 0\n1e-8 1.8"]] [write_switch] 1.8 8 0 5e-9
} -returnCodes error -result {table has no column v(xmixer.gate1)}

# GAIN ERROR

test error-model-above {the model above the transistors} -body {
    lmap value [model::worst_error 32.5 {31.9 31.8 31.95 31.85}] {format %.3f $value}
} -result {0.700 31.800}

test error-model-below {the model below the transistors} -body {
    lmap value [model::worst_error 31.0 {31.9 31.8 32.1 31.85}] {format %.3f $value}
} -result {-1.100 32.100}

test error-both-orders {the worst output is found in either order} -body {
    list [lindex [model::worst_error 32.0 {31.0 32.5}] 1] [lindex [model::worst_error 32.0 {32.5 31.0}] 1]
} -result {31.0 31.0}

test error-straddle {outputs on both sides, the farther one wins} -body {
    lindex [model::worst_error 32.0 {32.4 31.7}] 1
} -result 32.4

test error-none {no transistor gain fails} -body {
    model::worst_error 32.0 {}
} -returnCodes error -result {no transistor gains}

test error-garbled {a garbled transistor gain fails} -body {
    model::worst_error 32.0 {31.9 x}
} -returnCodes error -result {transistor gain 'x' is not a number}

# COMMAND LINE

test main-outside-signoff {the bench fails without its signoff settings} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
    catch {model::main {}} message
    array set ::env $saved
    set message
} -result {SIGNOFF_DIR is not set; the model bench runs under signoff}

test main-usage {an unknown option fails} -body {
    model::main {-fast}
} -returnCodes error -result {usage: model.tcl ?-parameters?}

# MODEL IN ICARUS

# Circulant of the H3 = 1 code from the default bit conductances
# Bit conductances that the tests give the model, so that they do not
# follow its defaults
set test_bits {16.000e-6 31.910e-6 64.004e-6 127.947e-6 256.066e-6 16.000e-6 31.910e-6 64.004e-6 127.947e-6
               16.000e-6 31.910e-6 16.000e-6 31.910e-6 64.004e-6 127.947e-6}

proc default_circulant {code} {
    return [csb_code::circulant_of $code $::test_bits]
}

# A flat 50 ohm source (no Cac, no RF node capacitance), a full on-time,
# A = 25 without lag under both loads and Rsw = 10 ohm
set flat [dict create CAC 1.0 CRF 1e-18 ON_FRACTION 1.0 RSW 10.0 CB 60e-12 \
    A_H3_1 25.0 A_H3_5 25.0 A_DEEP 25.0 LAG_H3_1_DEG 0.0 LAG_H3_5_DEG 0.0 LAG_DEEP_DEG 0.0]
set bit 0
foreach g $test_bits {
    dict set flat G_B$bit $g
    incr bit
}

proc icarus {parameters codes calls} {
    set directory [file join $::scratch icarus]
    file mkdir $directory
    return [model::icarus $directory $parameters $codes $calls]
}

test model-termination {Y_B,1 and Y_B,3 agree with csb_code.tcl} -body {
    set output [icarus $flat {14342 14709} {{y1re y_b_re 1} {y1im y_b_im 1} {y3re y_b_re 3}}]
    set result {}
    foreach index {0 1} code {14342 14709} {
        set circulant [default_circulant $code]
        lassign [csb_code::eigen $circulant 25.0 1] re1 im1
        lassign [csb_code::eigen $circulant 25.0 3] re3
        lappend result [expr {abs([model::printed $output y1re_$index] - $re1) < 1e-9}] \
            [expr {abs([model::printed $output y1im_$index] - $im1) < 1e-9}] \
            [expr {abs([model::printed $output y3re_$index] - $re3) < 1e-9}]
    }
    set result
} -result {1 1 1 1 1 1}

test model-gain-known {conversion gain of a flat source by hand} -body {
    set pi [expr {acos(-1.0)}]
    set y_b [complex::add [csb_code::eigen [default_circulant 14342] 25.0 1] [list 0.0 [expr {2 * $pi * 5e6 * 60e-12}]]]
    set y_i [expr {1.0 / (8 * 60.0)}]
    set sinc [expr {sin($pi / 8) / ($pi / 8)}]
    set expected [expr {20 * log10(4 * 25.0 * $sinc * $y_i / [complex::magnitude [complex::add $y_b [list $y_i 0.0]]])}]
    set output [icarus $flat {14342} {{gain gain_db 205e6}}]
    expr {abs([model::printed $output gain_0] - $expected) < 1e-3}
} -result 1

test model-rejection {the H3 = 5 code converts 605 MHz at least 5 dB less} -body {
    set output [icarus {} {14342 14709} {{gain gain_db 605e6}}]
    expr {[model::printed $output gain_0] - [model::printed $output gain_1] >= 5.0}
} -result 1

test model-rejection-deep {the deep code converts 605 MHz at least 10 dB less at tt} -body {
    set output [icarus {} {14342 14842} {{gain gain_db 605e6}}]
    expr {[model::printed $output gain_0] - [model::printed $output gain_1] >= 10.0}
} -result 1

# A of 30, 25 and 20 under the three loads, without lag. A code between two
# loads takes A on the line between them, and the loads are tried lightest
# first and heaviest first.
test model-three-loads {A follows the load through the three benched codes} -body {
    set parameters [dict merge $flat {A_H3_1 30.0 A_H3_5 25.0 A_DEEP 20.0}]
    set bits {16.000e-6 31.910e-6 64.004e-6 127.947e-6 256.066e-6 16.000e-6 31.910e-6 64.004e-6 127.947e-6
              16.000e-6 31.910e-6 16.000e-6 31.910e-6 64.004e-6 127.947e-6}
    set loads [lmap code {14342 14709 14842} {csb_code::conductance_of $code $bits}]
    set result {}
    foreach codes {{14342 14709 14842 14775 14500} {14500 14775 14842 14709 14342}} {
        set output [icarus $parameters $codes {{y1re y_b_re 1}}]
        set index 0
        foreach code $codes {
            set load [csb_code::conductance_of $code $bits]
            lassign $loads g1 g5 gd
            if {$load <= $g5} {
                set gain [expr {30.0 + (25.0 - 30.0) * ($load - $g1) / ($g5 - $g1)}]
            } else {
                set gain [expr {25.0 + (20.0 - 25.0) * ($load - $g5) / ($gd - $g5)}]
            }
            set expected [lindex [csb_code::eigen [default_circulant $code] $gain 1] 0]
            lappend result [expr {abs([model::printed $output y1re_$index] - $expected) < 1e-9}]
            incr index
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1}

test model-even-harmonic {an even harmonic never reaches the differential output} -body {
    set output [icarus {} {14342} {{gain gain_db 405e6}}]
    expr {[model::printed $output gain_0] == -300}
} -result 1

test model-limiter-small {the limiter passes a small signal at full gain} -body {
    set output [icarus {} {14342} {{d describing {1e-6, 0.8, 3.6}} {m mean_slope {0.0, 0.8, 3.6}}}]
    list [format %.4f [model::printed $output d_0]] [format %.4f [model::printed $output m_0]]
} -result {1.0000 1.0000}

test model-limiter-hard {far beyond its swing the limiter gives 4 / pi of it} -body {
    set output [icarus {} {14342} {{d describing {800.0, 0.8, 3.6}}}]
    format %.3f [expr {[model::printed $output d_0] * 800.0 / 0.8}]
} -result 1.273

test model-limiter-knee {at its swing the limiter gives 2^(-1/2p) of it, and the slope follows} -body {
    set output [icarus {} {14342} {{y limiter {0.8, 0.8, 3.0}} {n limiter {-0.8, 0.8, 3.0}} {s limiter_slope {0.8, 0.8, 3.0}}}]
    list [format %.4f [model::printed $output y_0]] [format %.4f [model::printed $output n_0]] \
        [format %.4f [model::printed $output s_0]]
} -result {0.7127 -0.7127 0.4454}

test model-blocker {a weak blocker leaves the gain, and the H3 = 5 code resists a 607 MHz one} -body {
    set output [icarus {} {14342 14709} {{weak compression_db {205e6, 607e6, -70.0}} {strong compression_db {205e6, 607e6, -20.0}}}]
    list [expr {[model::printed $output weak_0] < 0.01}] \
        [expr {[model::printed $output strong_0] > 3.0 * [model::printed $output strong_1]}]
} -result {1 1}

# NOISE BREAKDOWN

set quiet [dict merge $flat {VN 0.0 IN_NET_H3_1 0.0 IN_NET_H3_5 0.0}]

test noise-source-alone {with a quiet amplifier and network, the tone's own source is 1 / F} -body {
    set output [icarus $quiet {14342} [list {nf nf_db 205e6} {*}[model::noise_calls 205e6]]]
    set lines [model::noise_report $output 0]
    set h1 [model::printed [join $lines \n] noise_source_h1_pct]
    list [expr {abs($h1 - 100.0 * 10 ** (-[model::printed $output nf_0] / 10.0)) < 1e-4}] \
        [model::printed [join $lines \n] noise_amplifier_pct] [model::printed [join $lines \n] noise_network_pct]
} -result {1 0.0000 0.0000}

test noise-amplifier-square {twice the amplifier noise is four times its power} -body {
    foreach vn {2e-9 4e-9} {
        set output [icarus [dict merge $flat [list VN $vn]] {14342} [model::noise_calls 205e6]]
        set share [model::printed $output share_amplifier_0]
        lappend ratio [expr {$share / (1.0 - $share)}]
    }
    format %.4f [expr {[lindex $ratio 1] / [lindex $ratio 0]}]
} -result 4.0000

test noise-image-side {the image at 195 MHz is the source through harmonic -1} -body {
    set output [icarus $flat {14342} [model::noise_calls 205e6]]
    set image [model::printed $output share_source_image_h1_0]
    set tone [model::printed $output share_source_h1_0]
    list [expr {$image > 0.0}] [expr {$image < $tone}]
} -result {1 1}

test noise-report-sum {shares that do not add up to the whole fail} -body {
    set output "share_source_0 = 0.5\nshare_switch_0 = 0.1\nshare_network_0 = 0.1\nshare_amplifier_0 = 0.1"
    model::noise_report $output 0
} -returnCodes error -result {noise shares add up to 0.8000}

test noise-report-missing {a missing share fails} -body {
    set output "share_source_0 = 0.7\nshare_switch_0 = 0.1\nshare_amplifier_0 = 0.2"
    model::noise_report $output 0
} -returnCodes error -result {no share_network_0 in the output}

test noise-report-garbled {a garbled share fails} -body {
    set output "share_source_0 = 0.7\nshare_switch_0 = 0.1x\nshare_network_0 = 0.0\nshare_amplifier_0 = 0.2"
    model::noise_report $output 0
} -returnCodes error -result {share_switch_0 '0.1x' is not a number}

test noise-report-harmonics {source harmonics above the whole source fail} -body {
    set output "share_source_0 = 0.5\nshare_switch_0 = 0.2\nshare_network_0 = 0.1\nshare_amplifier_0 = 0.2"
    foreach m {1 -1 3 -3 5 -5 7 -7} {
        append output "\n[model::noise_name $m]_0 = 0.1"
    }
    model::noise_report $output 0
} -returnCodes error -result {source harmonics add up to more than the source}

test model-bad-parameter {a garbled parameter fails in Icarus} -body {
    icarus {RSW 7.8x} {14342} {{gain gain_db 205e6}}
} -returnCodes error -match glob -result {iverilog failed:*}

cleanupTests
