namespace eval wave {}

# Times at which values cross level in direction rise or fall, interpolated
# linearly between the simulator's own points. A rise leaves below the level
# and ends at or above it, a fall the reverse.
proc wave::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set result {}
    set previous_t {}
    set previous_v {}
    foreach t $times v $values {
        if {$previous_t ne {}} {
            if {$direction eq "rise"} {
                set crossed [expr {$previous_v < $level && $v >= $level}]
            } else {
                set crossed [expr {$previous_v > $level && $v <= $level}]
            }
            if {$crossed} {
                lappend result [expr {$previous_t + ($t - $previous_t) * ($level - $previous_v) / ($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# First crossing at or after from, as ngspice's meas ... when ... from= finds it
proc wave::first_crossing {times values level direction from} {
    foreach t [crossings $times $values $level $direction] {
        if {$t >= $from} {
            return $t
        }
    }
    error [format "no %s through %.4g V after %.4g s" $direction $level $from]
}

# Number of crossings in the window (t0, t1]
proc wave::count {times values level direction t0 t1} {
    set count 0
    foreach t [crossings $times $values $level $direction] {
        if {$t > $t0 && $t <= $t1} {
            incr count
        }
    }
    return $count
}

proc wave::at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "data cover [lindex $times 0] to [lindex $times end] s, not $t s"
    }
    set previous_t {}
    set previous_v {}
    foreach time $times v $values {
        if {$time >= $t} {
            if {$previous_t eq {} || $time == $t} {
                return $v
            }
            return [expr {$previous_v + ($v - $previous_v) * ($t - $previous_t) / ($time - $previous_t)}]
        }
        set previous_t $time
        set previous_v $v
    }
}

# Pieces {ta va tb vb} of the waveform inside [t0, t1], each end
# interpolated linearly where the window cuts a step of the simulator
proc wave::segments {times values t0 t1} {
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end] || $t1 <= $t0} {
        error "data cover [lindex $times 0] to [lindex $times end] s, not the window $t0 to $t1 s"
    }
    set result {}
    set previous_t {}
    set previous_v {}
    foreach t $times v $values {
        if {$previous_t ne {} && $t > $t0 && $previous_t < $t1} {
            set ta $previous_t
            set va $previous_v
            set tb $t
            set vb $v
            if {$ta < $t0} {
                set va [expr {$va + ($vb - $va) * ($t0 - $ta) / ($tb - $ta)}]
                set ta $t0
            }
            if {$tb > $t1} {
                set vb [expr {$va + ($vb - $va) * ($t1 - $ta) / ($tb - $ta)}]
                set tb $t1
            }
            lappend result [list $ta $va $tb $vb]
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# Trapezoidal mean over [t0, t1]
proc wave::mean {times values t0 t1} {
    set sum 0.0
    foreach piece [segments $times $values $t0 $t1] {
        lassign $piece ta va tb vb
        set sum [expr {$sum + 0.5 * ($va + $vb) * ($tb - $ta)}]
    }
    return [expr {$sum / ($t1 - $t0)}]
}
