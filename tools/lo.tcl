#!/usr/bin/env tclsh

namespace eval lo {
    variable turn 5e-9          ;# one LO period, counted at the end of each start-up case
    variable after 21e-9        ;# phase measures start here, after the ring has settled
    variable search 300e-12     ;# an edge of the opposite clock or the next gate may lead by this much

    # Gate level at which a switch with its source at vcm = 0.45 V starts to
    # conduct. A DC sweep of the 150/0.15 switch at 100 uA (0.1 uA per square)
    # put it between 1.11 V (ff, 85 C) and 1.26 V (ss, -40 C). The lowest value,
    # rounded down, is used at every corner because a lower level can only
    # report more overlap.
    variable gate_level 1.05
}

set here [file dirname [info script]]
source [file join $here table.tcl]
source [file join $here wave.tcl]

# PULSE COUNT

# Pulses in the ring over its last turn. One clean pulse rises once on every
# output and fills an eighth of each. A stuck output breaks that agreement,
# and the high fraction summed over the outputs is returned instead. Several
# pulses cut short by the kill of a register keep the agreement of the rises
# but not of the fraction, and their count is returned.
proc lo::pulses {table} {
    variable turn
    set times [table::column $table time]
    set t1 [lindex $times end]
    set t0 [expr {$t1 - $turn}]
    set supply [lindex [table::column $table v(vdd)] end]
    if {$supply <= 0} {
        error "the supply is at $supply V at the end of the run"
    }
    set half [expr {$supply / 2.0}]
    set counts {}
    set area 0.0
    for {set j 0} {$j < 8} {incr j} {
        set values [table::column $table v(lo$j)]
        lappend counts [wave::count $times $values $half rise $t0 $t1]
        set area [expr {$area + [wave::mean $times $values $t0 $t1] / $supply}]
    }
    set pulses [expr {[tcl::mathop::+ {*}$counts] / 8.0}]
    if {abs($area - $pulses) <= 0.3} {
        return $pulses
    }
    set n [lindex $counts 0]
    if {$n >= 2 && [llength [lsearch -all -exact $counts $n]] == 8} {
        return [expr {double($n)}]
    }
    return $area
}

# EVEN REGISTER CLEARED

# Time from the start of the run until the held state set in even register 4
# is overwritten, which is when its held_b node rises through half supply.
# That register is transparent while the clock is held, so the state must
# go within one half period.
proc lo::cleared {table} {
    set times [table::column $table time]
    set values [table::column $table v(xring.xreg4.held_b)]
    set supply [lindex [table::column $table v(vdd)] end]
    if {$supply <= 0} {
        error "the supply is at $supply V at the end of the run"
    }
    set half [expr {$supply / 2.0}]
    if {[lindex $values 0] >= $half} {
        error "held_b of register 4 starts at [lindex $values 0] V, so no state was set in it"
    }
    return [expr {([wave::first_crossing $times $values $half rise [lindex $times 0]] - [lindex $times 0]) * 1e12}]
}

# CLOCK AND GATE TIMING

proc lo::edge {table node level direction from} {
    return [wave::first_crossing [table::column $table time] [table::column $table v($node)] \
        $level $direction $from]
}

# skew_ps, two duty_pct, two pulse_ps, period_ns, overlap_ps (the largest of
# the eight phase changes) and least_overlap_ps (the smallest, so the widest
# gap) as a list of name value pairs, in the order printed
proc lo::phase {table} {
    variable after
    variable search
    variable gate_level
    set half [expr {[lindex [table::column $table v(vdd)] 0] / 2.0}]

    # clock splitter
    set p_rise [edge $table clk_p $half rise $after]
    set p_fall [edge $table clk_p $half fall $p_rise]
    set p_next [edge $table clk_p $half rise $p_fall]
    set n_fall [edge $table clk_n $half fall [expr {$p_rise - $search}]]
    set n_rise [edge $table clk_n $half rise [expr {$p_fall - $search}]]
    set n_next [edge $table clk_n $half fall $n_rise]
    set period [expr {$p_next - $p_rise}]
    set skew [expr {max(abs($p_rise - $n_fall), abs($p_fall - $n_rise))}]
    set result [list skew_ps [expr {$skew * 1e12}]]
    lappend result duty_pct [expr {100.0 * ($p_fall - $p_rise) / $period}]
    lappend result duty_pct [expr {100.0 * ($n_next - $n_rise) / $period}]

    # ring outputs; lo0 is timed by clk_p and lo1 by clk_n
    set lo0_rise [edge $table lo0 $half rise $after]
    set lo0_fall [edge $table lo0 $half fall $lo0_rise]
    set lo0_next [edge $table lo0 $half rise $lo0_fall]
    set lo1_rise [edge $table lo1 $half rise $lo0_rise]
    set lo1_fall [edge $table lo1 $half fall $lo1_rise]
    lappend result pulse_ps [expr {($lo0_fall - $lo0_rise) * 1e12}]
    lappend result pulse_ps [expr {($lo1_fall - $lo1_rise) * 1e12}]
    lappend result period_ns [expr {($lo0_next - $lo0_rise) * 1e9}]

    # switch gates: fall of gate j less rise of gate j+1, positive when both conduct
    set falls {}
    set from $after
    for {set j 0} {$j < 8} {incr j} {
        set from [edge $table xmixer.gate$j $gate_level fall $from]
        lappend falls $from
    }
    set worst {}
    set least {}
    for {set j 0} {$j < 8} {incr j} {
        set next [expr {($j + 1) % 8}]
        set fall [lindex $falls $j]
        set rise [edge $table xmixer.gate$next $gate_level rise [expr {$fall - $search}]]
        set overlap [expr {$fall - $rise}]
        if {$worst eq {} || $overlap > $worst} {
            set worst $overlap
        }
        if {$least eq {} || $overlap < $least} {
            set least $overlap
        }
    }
    lappend result overlap_ps [expr {$worst * 1e12}]
    lappend result least_overlap_ps [expr {$least * 1e12}]
    return $result
}

# COMMAND LINE

# A run at another LO (SIGNOFF_F_LO, set through signoff) counts pulses over
# its own LO period and starts the phase measures after as many clock cycles
# as at 200 MHz, because the ring settles in cycles, not in time.
proc lo::lo_from_environment {} {
    variable turn
    variable after
    if {![info exists ::env(SIGNOFF_F_LO)]} {
        return
    }
    set f_lo [string trim $::env(SIGNOFF_F_LO)]
    if {![string is double -strict $f_lo] || $f_lo < 50e6 || $f_lo > 1e9} {
        error "SIGNOFF_F_LO '$::env(SIGNOFF_F_LO)' is not an LO frequency in Hz"
    }
    set after [expr {$after * 200e6 / $f_lo}]
    set turn [expr {1.0 / $f_lo}]
}

# Tables from ngspice wrdata (wr_singlescale, wr_vecnames), by default from
# $SIGNOFF_DIR: lo_startup_case0.dat to lo_startup_case11.dat, where case 5
# also gives the cleared time of the even register, or lo_phase.dat
proc lo::main {arguments} {
    lo_from_environment
    set command [lindex $arguments 0]
    set files [lrange $arguments 1 end]
    set even {}
    if {![llength $files] && [info exists ::env(SIGNOFF_DIR)]} {
        switch -- $command {
            startup {
                foreach case {0 1 2 3 4 5 6 7 8 9 10 11} {
                    lappend files [file join $::env(SIGNOFF_DIR) lo_startup_case$case.dat]
                }
                set even [lindex $files 5]
            }
            phase {set files [list [file join $::env(SIGNOFF_DIR) lo_phase.dat]]}
        }
    }
    switch -- $command {
        startup {
            if {![llength $files]} {
                error "startup takes one table for each starting state"
            }
            foreach path $files {
                puts [format "pulses = %.4f" [pulses [table::read $path]]]
            }
            if {$even ne {}} {
                puts [format "even_cleared_ps = %.1f" [cleared [table::read $even]]]
            }
        }
        cleared {
            if {[llength $files] != 1} {
                error "cleared takes one table"
            }
            puts [format "even_cleared_ps = %.1f" [cleared [table::read [lindex $files 0]]]]
        }
        phase {
            if {[llength $files] != 1} {
                error "phase takes one table"
            }
            foreach {name value} [phase [table::read [lindex $files 0]]] {
                puts [format "%s = %.4f" $name $value]
            }
        }
        default {
            error "usage: lo.tcl startup|cleared|phase ?FILE ...?"
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {lo::main $argv} message]} {
        puts stderr "lo: $message"
        exit 1
    }
}
