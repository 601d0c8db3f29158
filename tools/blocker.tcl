#!/usr/bin/env tclsh

namespace eval blocker {
    variable start 123e-9         ;# end of settling
    variable window 400e-9        ;# two periods of the 5 MHz tone, three of the 7.5 MHz blocker
    variable f_blocker 607.5e6
    variable f_blocker_if 7.5e6   ;# the blocker converted by the third LO harmonic
    variable source_ohm 50.0
    variable target_db 1.0        ;# compression that defines the point
}

source [file join [file dirname [info script]] baseband.tcl]

proc blocker::number {value what} {
    if {![string is double -strict $value] || $value != $value} {
        error "$what '$value' is not a number"
    }
    return $value
}

# WANTED GAIN

# Gain of the 205 MHz tone at each differential output over the blocker
# window, from half the EMF, in dB
proc blocker::gains_db {table} {
    variable start
    variable window
    set saved [list $baseband::start $baseband::window]
    set baseband::start $start
    set baseband::window $window
    try {
        return [baseband::gains_db $table]
    } finally {
        lassign $saved baseband::start baseband::window
    }
}

# Blocker power available from the source, read from the source EMF
proc blocker::level_dbm {table} {
    variable start
    variable window
    variable f_blocker
    variable source_ohm
    set emf [baseband::magnitude [baseband::phasor [baseband::column $table time] \
        [baseband::column $table v(src)] $f_blocker $start $window]]
    if {$emf <= 0} {
        error "the source carries no blocker"
    }
    return [expr {10.0 * log10($emf * $emf / (8.0 * $source_ohm) / 1e-3)}]
}

# Blocker amplitudes where the receiver may compress: the differential
# output and input of amplifier 0 at the blocker's IF, the RF node at the
# blocker, and the peak differential output and lowest output node over the
# window, all in volts
proc blocker::swings {table} {
    variable start
    variable window
    variable f_blocker
    variable f_blocker_if
    set times [baseband::column $table time]
    set output [lmap p [baseband::column $table v(bb_p0)] n [baseband::column $table v(bb_n0)] {expr {$p - $n}}]
    set input [lmap p [baseband::column $table v(xdut.bi0)] n [baseband::column $table v(xdut.bi4)] {expr {$p - $n}}]
    set stop [expr {$start + $window}]
    set peak 0.0
    set lowest {}
    foreach t $times v $output p [baseband::column $table v(bb_p0)] n [baseband::column $table v(bb_n0)] {
        if {$t >= $start && $t <= $stop} {
            set peak [expr {max($peak, abs($v))}]
            set low [expr {min($p, $n)}]
            if {$lowest eq {} || $low < $lowest} {
                set lowest $low
            }
        }
    }
    if {$lowest eq {}} {
        error "no output samples in the window"
    }
    return [dict create \
        output_v [baseband::magnitude [baseband::phasor $times $output $f_blocker_if $start $window]] \
        input_v [baseband::magnitude [baseband::phasor $times $input $f_blocker_if $start $window]] \
        rf_v [baseband::magnitude [baseband::phasor $times [baseband::column $table v(xdut.xcore.rf)] $f_blocker $start $window]] \
        output_peak_v $peak \
        output_lowest_v $lowest]
}

# Largest loss of any output against the reference run, in dB
proc blocker::drop_db {reference loaded} {
    if {[llength $reference] != [llength $loaded] || ![llength $reference]} {
        error "the runs have [llength $reference] and [llength $loaded] outputs"
    }
    set worst {}
    foreach a $reference b $loaded {
        set drop [expr {[number $a "reference gain"] - [number $b "gain"]}]
        if {$worst eq {} || $drop > $worst} {
            set worst $drop
        }
    }
    return $worst
}

# 1 DB POINT

# Points {level drop} sorted by level, every value a number
proc blocker::sorted {points} {
    foreach point $points {
        if {[llength $point] != 2} {
            error "a point needs a level and a drop, not '$point'"
        }
        number [lindex $point 0] "level"
        number [lindex $point 1] "drop"
    }
    return [lsort -real -index 0 $points]
}

# Level at which the drop reaches target between the two levels around it.
# Compression grows as a power of the blocker level, so the drop is
# interpolated on a log scale where both ends are positive.
proc blocker::point_dbm {points {target {}}} {
    variable target_db
    if {$target eq {}} {
        set target $target_db
    }
    set points [sorted $points]
    if {[llength $points] < 2} {
        error "the 1 dB point needs two levels, not [llength $points]"
    }
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low level_low drop_low
        lassign $high level_high drop_high
        if {$drop_low < $target && $drop_high >= $target} {
            if {$drop_low > 0} {
                set fraction [expr {log($target / $drop_low) / log($drop_high / $drop_low)}]
            } else {
                set fraction [expr {($target - $drop_low) / ($drop_high - $drop_low)}]
            }
            return [expr {$level_low + $fraction * ($level_high - $level_low)}]
        }
    }
    error "no two levels lie either side of $target dB"
}

# Next blocker level of the search, or {} once two levels lie either side
# of the target. The search steps up from start while every drop is below
# the target and down while none is.
proc blocker::next_dbm {points start step limit {target {}}} {
    variable target_db
    if {$target eq {}} {
        set target $target_db
    }
    set points [sorted $points]
    if {![llength $points]} {
        return $start
    }
    if {![catch {point_dbm $points $target}]} {
        return {}
    }
    if {[llength $points] >= $limit} {
        error "no 1 dB point within $limit levels"
    }
    set below [lmap point $points {expr {[lindex $point 1] < $target ? 1 : 0}}]
    if {1 ni $below} {
        return [expr {[lindex $points 0 0] - $step}]
    }
    if {0 ni $below} {
        return [expr {[lindex $points end 0] + $step}]
    }
    error "the drops do not grow with the level: $points"
}

# COMMAND LINE

# One run of rx_blocker, by default $SIGNOFF_DIR/rx_blocker.dat
proc blocker::main {arguments} {
    if {[llength $arguments] > 1} {
        error "usage: blocker.tcl ?FILE?"
    }
    set path [lindex $arguments 0]
    if {$path eq {}} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "no table given and SIGNOFF_DIR is not set"
        }
        set path [file join $::env(SIGNOFF_DIR) rx_blocker.dat]
    }
    set table [baseband::read_table $path]
    set gains [gains_db $table]
    foreach gain $gains j {0 1 2 3} {
        puts [format "wanted_out%d_db = %.4f" $j $gain]
    }
    puts [format "wanted_db = %.4f" [baseband::smallest $gains]]
    puts [format "blocker_read_dbm = %.3f" [level_dbm $table]]
    dict for {name value} [swings $table] {
        puts [format "blocker_%s = %.4f" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {blocker::main $argv} message]} {
        puts stderr "blocker: $message"
        exit 1
    }
}
