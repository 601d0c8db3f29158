#!/usr/bin/env tclsh

source [file join [file dirname [info script]] table.tcl]
source [file join [file dirname [info script]] complex.tcl]

namespace eval loopgain {
    variable pi [expr {acos(-1.0)}]
}

# LOOP GAIN

# Tian and Middlebrook: Tv = -v(r)/v(f) with the series source injecting, and
# Ti = -i_r/i_f with the shunt source injecting 1 A, where i_r is the current
# from the return side into the probe node. The probe source is written
# "vp f r", so ngspice's i(vp) runs from f to r and i_r = -i(vp).
proc loopgain::combine {return_voltage forward_voltage probe_current} {
    set tv [complex::divide [list [expr {-[lindex $return_voltage 0]}] [expr {-[lindex $return_voltage 1]}]] $forward_voltage]
    set ti [complex::divide $probe_current [list [expr {1.0 - [lindex $probe_current 0]}] [expr {-[lindex $probe_current 1]}]]]
    set numerator [complex::add [complex::multiply $tv $ti] {-1.0 0.0}]
    set denominator [complex::add [complex::add $tv $ti] {2.0 0.0}]
    return [complex::divide $numerator $denominator]
}

# Magnitude in dB and phase in degrees of each sweep point, the phase
# unwrapped from the lowest frequency
proc loopgain::bode {gains} {
    variable pi
    set decibels {}
    set phases {}
    set previous {}
    foreach gain $gains {
        lassign $gain re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude <= 0} {
            error "loop gain is zero at a sweep point"
        }
        lappend decibels [expr {20.0 * log10($magnitude)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous eq {}} {
            set unwrapped $phase
        } else {
            set step [expr {$phase - $previous}]
            set unwrapped [expr {$unwrapped + $step - 360.0 * round($step / 360.0)}]
        }
        set previous $phase
        lappend phases $unwrapped
    }
    return [list $decibels $phases]
}

# Phase margin over a sweep: 180 degrees plus the phase of T, unwrapped from
# the lowest frequency, at each falling 0 dB crossing; the smallest is kept.
# A loop whose gain never reaches 0 dB counts as 180 degrees.
proc loopgain::margin {frequencies gains} {
    variable pi
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $gains]} {
        error "sweep has no usable points"
    }
    set phase_first [expr {atan2([lindex $gains 0 1], [lindex $gains 0 0]) * 180.0 / $pi}]
    if {abs($phase_first) > 90.0} {
        error "loop gain has phase $phase_first degrees at the lowest frequency, not negative feedback"
    }
    lassign [bode $gains] decibels phases
    if {[lindex $decibels end] >= 0} {
        error "loop gain is still [format %.2f [lindex $decibels end]] dB at the top of the sweep"
    }
    set worst 180.0
    for {set i 1} {$i < [llength $decibels]} {incr i} {
        set da [lindex $decibels [expr {$i - 1}]]
        set db [lindex $decibels $i]
        if {$da >= 0 && $db < 0} {
            set share [expr {$da / ($da - $db)}]
            set pa [lindex $phases [expr {$i - 1}]]
            set pb [lindex $phases $i]
            set phase [expr {$pa + $share * ($pb - $pa)}]
            set worst [expr {min($worst, 180.0 + $phase)}]
        }
    }
    return $worst
}

proc loopgain::crossover {frequencies gains} {
    set previous {}
    foreach f $frequencies gain $gains {
        set magnitude [expr {hypot([lindex $gain 0], [lindex $gain 1])}]
        if {$previous ne {} && [lindex $previous 1] >= 1.0 && $magnitude < 1.0} {
            lassign $previous fa ma
            set share [expr {log10($ma) / (log10($ma) - log10($magnitude))}]
            return [expr {$fa * pow($f / $fa, $share)}]
        }
        set previous [list $f $magnitude]
    }
    return 0.0
}

proc loopgain::complex_column {columns name} {
    return [lmap re [table::column $columns $name.re] im [table::column $columns $name.im] {list $re $im}]
}

# Loop gain of one mode from its two probe tables
proc loopgain::mode {voltage_table current_table} {
    set voltage [table::read $voltage_table]
    set current [table::read $current_table]
    set frequencies [table::column $voltage frequency]
    if {[table::column $current frequency] ne $frequencies} {
        error "$voltage_table and $current_table have different sweeps"
    }
    set gains [lmap r [complex_column $voltage ret] f [complex_column $voltage fwd] i [complex_column $current probe] {
        combine $r $f $i
    }]
    return [list $frequencies $gains]
}

# COMMAND LINE

proc loopgain::main {arguments} {
    if {[llength $arguments]} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        error "usage: loopgain.tcl FOLDER"
    }
    set found 0
    foreach code {h3_1 h3_5 deep} {
        foreach {kind modes} {dm {1 3 5 7} cm {0 2 4 6}} {
            foreach k $modes {
                set stem [file join $folder loop_${kind}_k${k}_$code]
                lassign [mode ${stem}_v.dat ${stem}_i.dat] frequencies gains
                set low [lindex $gains 0]
                puts [format "t0_%s_k%d_%s_db = %.3f" $kind $k $code \
                          [expr {20.0 * log10(hypot([lindex $low 0], [lindex $low 1]))}]]
                puts [format "fc_%s_k%d_%s_mhz = %.3f" $kind $k $code \
                          [expr {[crossover $frequencies $gains] / 1e6}]]
                puts [format "pm_%s_deg = %.3f" $kind [margin $frequencies $gains]]
                incr found
            }
        }
    }
    return $found
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {loopgain::main $argv} message]} {
        puts stderr "loopgain: $message"
        exit 1
    }
}
