#!/usr/bin/env tclsh

namespace eval ron {
    variable pi [expr {acos(-1.0)}]
}

set here [file dirname [info script]]
source [file join $here table.tcl]
source [file join $here complex.tcl]

# Resistance of the switch between the RF node and bi1, from a one-point sweep
# of the test current
proc ron::switch_ohm {table} {
    set current [lindex [table::column $table i-sweep] 0]
    if {$current == 0} {
        error "the test current is zero"
    }
    set rf [lindex [table::column $table v(xron.rf)] 0]
    set node [lindex [table::column $table v(ron_bi1)] 0]
    return [expr {($rf - $node) / $current}]
}

# Capacitance of the RF node with every switch off, from the AC current
# through Cac and the voltage it makes on the node
proc ron::node_pf {table} {
    variable pi
    set frequency [lindex [table::column $table frequency] 0]
    set current [list [lindex [table::column $table i(vtone).re] 0] [lindex [table::column $table i(vtone).im] 0]]
    set voltage [list [lindex [table::column $table v(xcrf.rf).re] 0] [lindex [table::column $table v(xcrf.rf).im] 0]]
    set magnitude [complex::magnitude $voltage]
    if {$frequency <= 0 || $magnitude == 0} {
        error "the RF node carries no tone"
    }
    return [expr {1e12 * [complex::magnitude $current] / (2.0 * $pi * $frequency * $magnitude)}]
}

# COMMAND LINE

# Tables from ngspice wrdata (wr_singlescale, wr_vecnames), by default from
# $SIGNOFF_DIR: mixer_ron_dc.dat and mixer_ron_ac.dat
proc ron::main {arguments} {
    set files $arguments
    if {![llength $files] && [info exists ::env(SIGNOFF_DIR)]} {
        set files [list [file join $::env(SIGNOFF_DIR) mixer_ron_dc.dat] \
                        [file join $::env(SIGNOFF_DIR) mixer_ron_ac.dat]]
    }
    if {[llength $files] != 2} {
        error "usage: ron.tcl ?DC_TABLE AC_TABLE?"
    }
    lassign $files dc ac
    puts [format "rsw_ohm = %.4f" [switch_ohm [table::read $dc 1]]]
    puts [format "crf_pf = %.4f" [node_pf [table::read $ac 1]]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {ron::main $argv} message]} {
        puts stderr "ron: $message"
        exit 1
    }
}
