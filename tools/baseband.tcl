#!/usr/bin/env tclsh

namespace eval baseband {
    variable pi [expr {acos(-1.0)}]
    variable emf 10e-3         ;# source EMF amplitude, volts
    variable f_if 5e6          ;# baseband tone
    variable f_lo 200e6        ;# SIGNOFF_F_LO in its place when a run sets f_lo
    variable window 200e-9     ;# one baseband period
    variable start 125e-9      ;# end of settling, gain and S11
    variable start_rx605 40e-9  ;# gain, rejection and S11 of the deep code, settled from 40 ns
}

source [file join [file dirname [info script]] table.tcl]
source [file join [file dirname [info script]] wave.tcl]

proc baseband::read_table {path} {
    return [table::read $path]
}

proc baseband::column {columns name} {
    return [table::column $columns $name]
}

# SPECTRAL ESTIMATES

# Phasor {re im} of the tone at frequency over [t0, t0+length], so that a
# signal a*cos(2*pi*f*t + phi) gives a*exp(j*phi). Trapezoidal integration on
# the simulator's own time points, with linear interpolation at both edges.
proc baseband::phasor {times values frequency t0 length} {
    variable pi
    set w [expr {2.0 * $pi * $frequency}]
    set re 0.0
    set im 0.0
    foreach piece [wave::segments $times $values $t0 [expr {$t0 + $length}]] {
        lassign $piece ta va tb vb
        set h [expr {$tb - $ta}]
        set re [expr {$re + 0.5 * $h * ($va * cos($w * $ta) + $vb * cos($w * $tb))}]
        set im [expr {$im - 0.5 * $h * ($va * sin($w * $ta) + $vb * sin($w * $tb))}]
    }
    return [list [expr {2.0 * $re / $length}] [expr {2.0 * $im / $length}]]
}

proc baseband::mean {times values t0 length} {
    return [wave::mean $times $values $t0 [expr {$t0 + $length}]]
}

proc baseband::magnitude {z} {
    lassign $z re im
    return [expr {hypot($re, $im)}]
}

proc baseband::angle_deg {z} {
    variable pi
    lassign $z re im
    return [expr {atan2($im, $re) * 180.0 / $pi}]
}

proc baseband::wrap_deg {angle} {
    set angle [expr {fmod($angle + 180.0, 360.0)}]
    if {$angle < 0} {
        set angle [expr {$angle + 360.0}]
    }
    return [expr {$angle - 180.0}]
}

# FIGURES

# Differential baseband phasors bb_p_j - bb_n_j, j = 0..3
proc baseband::outputs {table} {
    variable f_if
    variable start
    variable window
    set times [column $table time]
    set result {}
    for {set j 0} {$j < 4} {incr j} {
        set positive [column $table v(bb_p$j)]
        set negative [column $table v(bb_n$j)]
        set difference [lmap p $positive n $negative {expr {$p - $n}}]
        lappend result [phasor $times $difference $f_if $start $window]
    }
    return $result
}

# Conversion gain of each output, from half the EMF, in dB
proc baseband::gains_db {table} {
    variable emf
    set result {}
    foreach z [outputs $table] {
        set amplitude [magnitude $z]
        if {$amplitude <= 0} {
            error "an output has no baseband tone"
        }
        lappend result [expr {20.0 * log10($amplitude / ($emf / 2.0))}]
    }
    return $result
}

# Largest departure of the phase steps from +45 degrees, the wrap from the
# fourth output to the inverted first one included
proc baseband::sequence_error_deg {table} {
    set phases [lmap z [outputs $table] {angle_deg $z}]
    lappend phases [expr {[lindex $phases 0] + 180.0}]
    set worst 0.0
    for {set j 0} {$j < 4} {incr j} {
        set step [expr {[lindex $phases [expr {$j + 1}]] - [lindex $phases $j]}]
        set error [expr {abs([wrap_deg [expr {$step - 45.0}]])}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

# S11 at the RF tone: incident wave EMF/2, reflected wave v(rf_in) - EMF/2
proc baseband::s11_db {table frequency} {
    variable start
    variable window
    set times [column $table time]
    set incident [phasor $times [column $table v(src)] $frequency $start $window]
    set node [phasor $times [column $table v(rf_in)] $frequency $start $window]
    lassign $incident ar ai
    lassign $node vr vi
    set ar [expr {$ar / 2.0}]
    set ai [expr {$ai / 2.0}]
    set reflected [list [expr {$vr - $ar}] [expr {$vi - $ai}]]
    set incident_magnitude [magnitude [list $ar $ai]]
    variable emf
    # A tone read at the wrong frequency leaves only leakage in both phasors,
    # whose ratio can look like a match, so the source must carry the full EMF
    if {abs($incident_magnitude - $emf / 2.0) > 0.05 * $emf / 2.0} {
        error [format "the source carries %.3g V, not the EMF of %.3g V, at %.6g Hz" \
            [expr {2.0 * $incident_magnitude}] $emf $frequency]
    }
    return [expr {20.0 * log10([magnitude $reflected] / $incident_magnitude)}]
}

proc baseband::power_mw {table} {
    variable start
    variable window
    return [expr {1e3 * [mean [column $table time] [column $table p_supply] $start $window]}]
}

proc baseband::smallest {values} {
    return [tcl::mathfunc::min {*}$values]
}

# Per-output rejection of the H3 = 5 code against the H3 = 1 code, smallest
proc baseband::rejection_db {table_h3_1 table_h3_5} {
    set reference [gains_db $table_h3_1]
    set tuned [gains_db $table_h3_5]
    return [smallest [lmap a $reference b $tuned {expr {$a - $b}}]]
}

# OUTPUT FIGURES

# Over the one IF period of the window, which holds 40 LO periods, the mean,
# the IF tone, its harmonics and the LO ripple are orthogonal to each other.
proc baseband::pair_figures {table j} {
    variable f_if
    variable f_lo
    variable start
    variable window
    set times [column $table time]
    set positive [column $table v(bb_p$j)]
    set negative [column $table v(bb_n$j)]
    set difference [lmap p $positive n $negative {expr {$p - $n}}]
    set common [lmap p $positive n $negative {expr {0.5 * ($p + $n)}}]

    set fundamental [magnitude [phasor $times $difference $f_if $start $window]]
    if {$fundamental <= 0} {
        error "output $j has no baseband tone"
    }
    set figures [dict create]
    dict set figures lo_ripple_mv [expr {1e3 * [magnitude [phasor $times $difference $f_lo $start $window]]}]
    dict set figures offset_mv [expr {1e3 * [mean $times $difference $start $window]}]
    dict set figures cm_v [mean $times $common $start $window]
    foreach order {2 3} {
        set harmonic [magnitude [phasor $times $difference [expr {$order * $f_if}] $start $window]]
        if {$harmonic <= 0} {
            error "output $j has no power at all at harmonic $order"
        }
        dict set figures hd${order}_dbc [expr {20.0 * log10($harmonic / $fundamental)}]
    }
    return $figures
}

proc baseband::output_figures {table} {
    set result {}
    for {set j 0} {$j < 4} {incr j} {
        lappend result [pair_figures $table $j]
    }
    return $result
}

# Worst of the four pairs: the largest ripple, offset magnitude and
# distortion, and both ends of the common mode
proc baseband::worst_outputs {pairs} {
    foreach name {lo_ripple_mv offset_mv cm_v hd2_dbc hd3_dbc} {
        set $name [lmap figures $pairs {dict get $figures $name}]
    }
    set worst [dict create]
    dict set worst lo_ripple_mv [tcl::mathfunc::max {*}$lo_ripple_mv]
    dict set worst offset_mv [tcl::mathfunc::max {*}[lmap value $offset_mv {expr {abs($value)}}]]
    dict set worst cm_low_v [tcl::mathfunc::min {*}$cm_v]
    dict set worst cm_high_v [tcl::mathfunc::max {*}$cm_v]
    dict set worst hd2_dbc [tcl::mathfunc::max {*}$hd2_dbc]
    dict set worst hd3_dbc [tcl::mathfunc::max {*}$hd3_dbc]
    return $worst
}

# EIGENMODES

# Odd eigenmode phasors {k M_k ..} of the four differential outputs at the
# IF. Output j of mode k carries exp(+j k j pi/4), as bi_p leads bi_0 by
# p k 45 degrees for a tone above the k-th LO harmonic, and over the four
# outputs the odd modes are orthogonal.
proc baseband::modes {table} {
    variable pi
    set phasors [outputs $table]
    set result {}
    foreach k {1 3 5 7} {
        set re 0.0
        set im 0.0
        foreach z $phasors j {0 1 2 3} {
            lassign $z zr zi
            set theta [expr {-$k * $j * $pi / 4.0}]
            set re [expr {$re + $zr * cos($theta) - $zi * sin($theta)}]
            set im [expr {$im + $zr * sin($theta) + $zi * cos($theta)}]
        }
        lappend result $k [list [expr {$re / 4.0}] [expr {$im / 4.0}]]
    }
    return $result
}

# Conversion gain in dB, from half the EMF, of the tone that lands in mode
# k. Mode k must be the largest of the odd modes other than those in
# others (the modes of other tones), so a tone in the wrong mode fails.
proc baseband::mode_gain_db {table k {others {}}} {
    variable emf
    set modes [modes $table]
    if {![dict exists $modes $k]} {
        error "mode $k is not an odd mode below 8"
    }
    set amplitude [magnitude [dict get $modes $k]]
    if {$amplitude <= 0} {
        error "mode $k carries no baseband tone"
    }
    dict for {q z} $modes {
        if {$q != $k && $q ni $others && [magnitude $z] >= $amplitude} {
            error "mode $q carries more than the tone's own mode $k"
        }
    }
    return [expr {20.0 * log10($amplitude / ($emf / 2.0))}]
}

# Rejection of the deep code against the H3 = 1 code, both read in mode 3
proc baseband::mode_rejection_db {table_h3_1 table_deep} {
    return [expr {[mode_gain_db $table_h3_1 3] - [mode_gain_db $table_deep 3 1]}]
}

# COMMAND LINE

# LO of the run. A run at another LO sets the deck's f_lo through signoff,
# which passes it on as SIGNOFF_F_LO, and the wanted tone follows it at
# f_lo + 5 MHz.
proc baseband::lo_from_environment {} {
    variable f_lo
    if {![info exists ::env(SIGNOFF_F_LO)]} {
        return $f_lo
    }
    set value [string trim $::env(SIGNOFF_F_LO)]
    if {![string is double -strict $value] || $value < 50e6 || $value > 1e9} {
        error "SIGNOFF_F_LO '$::env(SIGNOFF_F_LO)' is not an LO frequency in Hz"
    }
    set f_lo [expr {double($value)}]
    return $f_lo
}

# Tables from ngspice wrdata (wr_singlescale, wr_vecnames), by default from
# $SIGNOFF_DIR: rx205.dat, or rx605_h3_1.dat, rx605_h3_5.dat and rx605_deep.dat
proc baseband::main {arguments} {
    variable f_if
    set wanted [expr {[lo_from_environment] + $f_if}]
    set bench [lindex $arguments 0]
    set files [lrange $arguments 1 end]
    if {![llength $files] && [info exists ::env(SIGNOFF_DIR)]} {
        switch -- $bench {
            rx205 {set files [list [file join $::env(SIGNOFF_DIR) rx205.dat]]}
            rx605 {set files [list [file join $::env(SIGNOFF_DIR) rx605_h3_1.dat] \
                                   [file join $::env(SIGNOFF_DIR) rx605_h3_5.dat] \
                                   [file join $::env(SIGNOFF_DIR) rx605_deep.dat]]}
        }
    }
    switch -- $bench {
        rx205 {
            if {[llength $files] != 1} {
                error "rx205 takes one table"
            }
            set table [read_table [lindex $files 0]]
            set gains [gains_db $table]
            foreach gain $gains j {0 1 2 3} {
                puts [format "gain_out%d_db = %.4f" $j $gain]
            }
            puts [format "gain_db = %.4f" [smallest $gains]]
            puts [format "s11_db = %.4f" [s11_db $table $wanted]]
            puts [format "power_mw = %.4f" [power_mw $table]]
            puts [format "sequence_error_deg = %.4f" [sequence_error_deg $table]]

            # Output figures, no rows
            set pairs [output_figures $table]
            foreach figures $pairs j {0 1 2 3} {
                dict for {name value} $figures {
                    set cut [string last _ $name]
                    set stem [string range $name 0 [expr {$cut - 1}]]
                    set unit [string range $name [expr {$cut + 1}] end]
                    puts [format "%s_out%d_%s = %.4f" $stem $j $unit $value]
                }
            }
            dict for {name value} [worst_outputs $pairs] {
                puts [format "%s = %.4f" $name $value]
            }
        }
        rx605 {
            variable start
            variable start_rx605
            set start $start_rx605
            if {[llength $files] != 3} {
                error "rx605 takes three tables, H3 = 1 code, H3 = 5 code, then deep code"
            }
            set reference [read_table [lindex $files 0]]
            set tuned [read_table [lindex $files 1]]
            set deep [read_table [lindex $files 2]]
            foreach gain [gains_db $reference] j {0 1 2 3} {
                puts [format "gain605_h3_1_out%d_db = %.4f" $j $gain]
            }
            foreach gain [gains_db $tuned] j {0 1 2 3} {
                puts [format "gain605_h3_5_out%d_db = %.4f" $j $gain]
            }
            puts [format "rejection_db = %.4f" [rejection_db $reference $tuned]]

            # Deep code: 605 MHz in mode 3 beside 205 MHz in mode 1
            puts [format "gain605_h3_1_mode3_db = %.4f" [mode_gain_db $reference 3]]
            puts [format "gain605_deep_mode3_db = %.4f" [mode_gain_db $deep 3 1]]
            puts [format "rejection_deep_db = %.4f" [mode_rejection_db $reference $deep]]
            puts [format "gain_deep_db = %.4f" [mode_gain_db $deep 1 3]]
            puts [format "s11_deep_db = %.4f" [s11_db $deep $wanted]]
        }
        default {
            error "usage: baseband.tcl rx205|rx605 ?FILE ...?"
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {baseband::main $argv} message]} {
        puts stderr "baseband: $message"
        exit 1
    }
}
