#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build xschem]
file mkdir $out [file join $::env(HOME) .xschem]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]

set failed 0
foreach schematic [lsort [glob -nocomplain -directory [file join $root xschem] *.sch]] {
    set cell [file rootname [file tail $schematic]]
    set netlist [file join $out $cell.spice]
    file delete -force $netlist

    # Several cells at once can cut an xschem netlist short, so one at a time
    # with the undo buffer in memory.
    if {[catch {exec xschem -n -s -q -x -o $out --rcfile $rcfile \
                    --tcl {set undo_type memory} $schematic} message]} {
        if {![file exists $netlist]} {
            puts stderr "netlist: $cell: $message"
        }
    }
    if {![file exists $netlist]} {
        puts stderr "netlist: $cell: no netlist written"
        incr failed
        continue
    }
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\*\\*\\.subckt $cell\\s" $text]} {
        puts stderr "netlist: $cell: no subcircuit line for $cell"
        incr failed
        continue
    }
    puts "netlist: $cell"
}
if {$failed} {
    exit 1
}
