#!/usr/bin/env tclsh

namespace eval emission {
    variable pi [expr {acos(-1.0)}]
    variable f_lo 200e6
    variable highest 32                 ;# LO harmonics measured, up to 6.4 GHz
    variable split 1e9                  ;# lines below this go to the low figure
    variable source_ohm 50.0
    variable period_tolerance 1e-6      ;# of one LO period, at the window's end
    variable steps_per_period 10        ;# samples at least, of the highest line
}

set here [file dirname [info script]]
source [file join $here table.tcl]

# LINES

# Name of the line at harmonic m, in GHz with one decimal (line_1g6_dbm)
proc emission::name {m} {
    variable f_lo
    set tenths [expr {round($m * $f_lo / 1e8)}]
    return [format "line_%dg%d_dbm" [expr {$tenths / 10}] [expr {$tenths % 10}]]
}

# Peak amplitude {re im} of the line at frequency f: the Fourier integral of
# the piecewise linear waveform over the window, taken exactly on each step,
# so an uneven grid needs no resampling
proc emission::amplitude {times values f} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    set re 0.0
    set im 0.0
    set t0 [lindex $times 0]
    set previous_t {}
    foreach t $times v $values {
        if {$previous_t ne {}} {
            set h [expr {$t - $previous_t}]
            set a [expr {$w * ($previous_t - $t0)}]
            set x [expr {$w * $h}]
            # weights of the two ends of a linear step against exp(-j w t),
            # from the start of the step
            if {abs($x) < 1e-4} {
                set p_re [expr {$h / 2.0}]
                set p_im [expr {-$h * $x / 6.0}]
                set q_re [expr {$h / 2.0}]
                set q_im [expr {-$h * $x / 3.0}]
            } else {
                set c [expr {cos($x)}]
                set s [expr {sin($x)}]
                set p_re [expr {$h * (1.0 - $c) / ($x * $x)}]
                set p_im [expr {$h * ($s - $x) / ($x * $x)}]
                set q_re [expr {$h * ($x * $s + $c - 1.0) / ($x * $x)}]
                set q_im [expr {$h * ($x * $c - $s) / ($x * $x)}]
            }
            set step_re [expr {$previous_v * $p_re + $v * $q_re}]
            set step_im [expr {$previous_v * $p_im + $v * $q_im}]
            set ca [expr {cos($a)}]
            set sa [expr {-sin($a)}]
            set re [expr {$re + $step_re * $ca - $step_im * $sa}]
            set im [expr {$im + $step_re * $sa + $step_im * $ca}]
        }
        set previous_t $t
        set previous_v $v
    }
    set span [expr {[lindex $times end] - $t0}]
    return [list [expr {2.0 * $re / $span}] [expr {2.0 * $im / $span}]]
}

# Power into the source resistance, dBm, of a line of peak amplitude {re im}
proc emission::dbm {amplitude} {
    variable source_ohm
    lassign $amplitude re im
    set watts [expr {($re * $re + $im * $im) / (2.0 * $source_ohm)}]
    if {$watts <= 0} {
        return -300.0
    }
    return [expr {10.0 * log10($watts / 1e-3)}]
}

# Lines of v(rf_in) as a list of harmonic, frequency and dBm
proc emission::lines {table} {
    variable f_lo
    variable highest
    variable period_tolerance
    variable steps_per_period
    set times [table::column $table time]
    set values [table::column $table v(rf_in)]

    # window
    set t0 [lindex $times 0]
    set t1 [lindex $times end]
    set largest 0.0
    set previous {}
    foreach t $times {
        if {$previous ne {}} {
            if {$t <= $previous} {
                error "time runs back or stands still at $t s"
            }
            set largest [expr {max($largest, $t - $previous)}]
        }
        set previous $t
    }
    set periods [expr {($t1 - $t0) * $f_lo}]
    if {round($periods) < 1 || abs($periods - round($periods)) > $period_tolerance} {
        error [format "the window from %.6g to %.6g s holds %.6f LO periods, not a whole number" $t0 $t1 $periods]
    }
    if {$largest > 1.0 / ($steps_per_period * $highest * $f_lo)} {
        error [format "a step of %.3g ps is too coarse for the line at %.3g GHz" \
            [expr {$largest * 1e12}] [expr {$highest * $f_lo / 1e9}]]
    }
    if {[tcl::mathfunc::max {*}$values] == [tcl::mathfunc::min {*}$values]} {
        error "v(rf_in) does not move over the window"
    }

    set result {}
    for {set m 1} {$m <= $highest} {incr m} {
        set f [expr {$m * $f_lo}]
        lappend result $m $f [dbm [amplitude $times $values $f]]
    }
    return $result
}

# Worst line below the split and worst line from the split up, as low and high
proc emission::worst {lines} {
    variable split
    set low {}
    set high {}
    foreach {m f level} $lines {
        if {$f < $split} {
            if {$low eq {} || $level > $low} {
                set low $level
            }
        } elseif {$high eq {} || $level > $high} {
            set high $level
        }
    }
    if {$low eq {} || $high eq {}} {
        error "no line on one side of [expr {$split / 1e9}] GHz"
    }
    return [list $low $high]
}

# COMMAND LINE

# Table from ngspice wrdata (wr_singlescale, wr_vecnames), by default
# $SIGNOFF_DIR/lo_emission.dat
proc emission::main {arguments} {
    set files $arguments
    if {![llength $files] && [info exists ::env(SIGNOFF_DIR)]} {
        set files [list [file join $::env(SIGNOFF_DIR) lo_emission.dat]]
    }
    if {[llength $files] != 1} {
        error "usage: emission.tcl ?TABLE?"
    }
    set lines [lines [table::read [lindex $files 0]]]
    lassign [worst $lines] low high
    puts [format "emission_low_dbm = %.2f" $low]
    puts [format "emission_high_dbm = %.2f" $high]
    foreach {m f level} $lines {
        puts [format "%s = %.2f" [name $m] $level]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {emission::main $argv} message]} {
        puts stderr "emission: $message"
        exit 1
    }
}
