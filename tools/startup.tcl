#!/usr/bin/env tclsh

namespace eval startup {
    variable nodes {bo0 bo1 bo2 bo3 bo4 bo5 bo6 bo7 bi0 bi1 bi2 bi3 bi4 bi5 bi6 bi7}
    variable settled 19.9e-6     ;# amplifier common mode read here, 100 ns before the end
}

set here [file dirname [info script]]
source [file join $here table.tcl]
source [file join $here wave.tcl]

# Departure of every baseband node from vdd/4 at the end of the run, in mV
proc startup::baseband {table} {
    variable nodes
    set supply [lindex [table::column $table v(vdd)] end]
    if {$supply <= 0} {
        error "the supply is at $supply V at the end of the run"
    }
    set result {}
    foreach node $nodes {
        set level [lindex [table::column $table v($node)] end]
        lappend result [expr {1000.0 * abs($level - $supply / 4.0)}]
    }
    return $result
}

# Departure of each amplifier's output common mode from its own vcm, in mV.
# Columns v(outpN), v(outnN) and v(vcmN) for N = 1, 2 and so on.
proc startup::amplifier {table} {
    variable settled
    set times [table::column $table time]
    set result {}
    for {set n 1} {[dict exists $table v(outp$n)]} {incr n} {
        set positive [wave::at $times [table::column $table v(outp$n)] $settled]
        set negative [wave::at $times [table::column $table v(outn$n)] $settled]
        set reference [wave::at $times [table::column $table v(vcm$n)] $settled]
        lappend result [expr {1000.0 * abs(($positive + $negative) / 2.0 - $reference)}]
    }
    if {![llength $result]} {
        error "table has no column v(outp1)"
    }
    return $result
}

# COMMAND LINE

# Tables from ngspice wrdata (wr_singlescale, wr_vecnames), by default from
# $SIGNOFF_DIR: bb_startup_case1.dat to bb_startup_case4.dat, or amp_startup.dat
proc startup::main {arguments} {
    set command [lindex $arguments 0]
    set files [lrange $arguments 1 end]
    if {![llength $files] && [info exists ::env(SIGNOFF_DIR)]} {
        switch -- $command {
            baseband {
                foreach case {1 2 3 4} {
                    lappend files [file join $::env(SIGNOFF_DIR) bb_startup_case$case.dat]
                }
            }
            amplifier {set files [list [file join $::env(SIGNOFF_DIR) amp_startup.dat]]}
        }
    }
    switch -- $command {
        baseband {
            if {![llength $files]} {
                error "baseband takes one table for each case"
            }
            set case 0
            foreach path $files {
                puts "case [incr case]"
                foreach error [baseband [table::read $path]] {
                    puts [format "cm_error_mv = %.3f" $error]
                }
            }
        }
        amplifier {
            if {[llength $files] != 1} {
                error "amplifier takes one table"
            }
            foreach error [amplifier [table::read [lindex $files 0]]] {
                puts [format "cm_error_mv = %.3f" $error]
            }
        }
        default {
            error "usage: startup.tcl baseband|amplifier ?FILE ...?"
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {startup::main $argv} message]} {
        puts stderr "startup: $message"
        exit 1
    }
}
