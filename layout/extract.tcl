# Capacitance-only extraction of one drawn cell for simulation, the cell named
# by the last argument. Parallel fingers of one device are merged into one
# element with M, because finger-by-finger switches made the whole-circuit
# transients 1.6 times slower for the same answer. The network phase's unit
# strips are halves in series, and the strings of one bit are written as one
# string with M (layout/strings.tcl), whose mismatch the kit scales by M.
#
# Coupling capacitors under 0.5 fF are left out of the baseband cells. They
# are 60 to 70 % of the elements but 1.4 % of the amplifier's wiring
# capacitance and 13 % of the phase's, and they cost the whole-circuit
# transients more than a tenth of their time. The core keeps every one.

set cell [lindex $argv end]
set here [file dirname [file normalize [info script]]]
set merge [dict create mixer_core aggressive bb_amp aggressive csb_phase aggressive]
set threshold [dict create mixer_core 0 bb_amp 0.5 csb_phase 0.5]
if {![dict exists $merge $cell]} {
    puts stderr "extract: no drawn cell '$cell'; drawn cells are [dict keys $merge]"
    quit -noprompt
}
set gds [file normalize build/layout/$cell.gds]
set schematic [file normalize build/xschem/$cell.spice]
set out [file normalize build/layout/$cell.spice]
set flat [file normalize build/layout/${cell}_flat.spice]

# Magic writes the .ext files into the current folder, which must not be the
# source tree.
cd [file dirname $out]

crashbackups stop
drc off
gds read $gds
load $cell
select top cell
expand
flatten ${cell}_flat
load ${cell}_flat
select top cell

# EXTRACTION
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh [dict get $threshold $cell]
ext2spice merge [dict get $merge $cell]
ext2spice -o $flat

# CANONICAL ORDER
# Magic lists devices and wiring capacitors in a different order on every
# run, and the order alone moved the ff_cold and ss_cold figures of rx205 by
# up to 0.1 dB. Each element is sorted by its nodes and value, a capacitor's
# two nodes in name order, and renumbered, so every run writes the same file.
proc canonical {lines} {
    set keyed {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            error "extract: continued element line '$line' is not handled"
        }
        set rest [lrange $fields 1 end]
        set kind [string index [lindex $fields 0] 0]
        if {$kind eq "C"} {
            set rest [concat [lsort [lrange $rest 0 1]] [lrange $rest 2 end]]
        }
        lappend keyed [list $kind $rest]
    }
    set result {}
    set count [dict create]
    foreach item [lsort -index 1 [lsort -index 0 $keyed]] {
        lassign $item kind rest
        dict incr count $kind 0
        lappend result "$kind[dict get $count $kind] [join $rest]"
        dict incr count $kind
    }
    return $result
}

# PORTS IN SCHEMATIC ORDER
set handle [open $schematic r]
set text [string map {"\n*+" " "} [read $handle]]
close $handle
if {![regexp -line "^\\*\\*\\.subckt $cell (.*)\$" $text -> ports]} {
    puts stderr "extract: no $cell subcircuit in $schematic"
    quit -noprompt
}

set handle [open $flat r]
set lines [split [read $handle] \n]
close $handle
set body {}
set in_subckt 0
set header {}
foreach line $lines {
    if {[string match ".subckt ${cell}_flat *" $line]} {
        set in_subckt 1
        set header $line
        continue
    }
    if {$in_subckt && [string match {+*} $line] && ![llength $body]} {
        append header " [string range $line 1 end]"
        continue
    }
    if {[string match {.ends*} $line]} {
        set in_subckt 0
        continue
    }
    if {$in_subckt} {
        lappend body $line
    }
}

# KIT RESISTOR MODEL
# Magic names a res_high_po strip of a fixed kit width by that width's
# wrapper (sky130_fd_pr__res_high_po_0p35), which the kit defines as the
# scalable model at that width. The strips are written as the scalable model
# with their width, as the schematics name them.
set body [lmap line $body {
    regsub {sky130_fd_pr__res_high_po_(\d)p(\d+) } $line {sky130_fd_pr__res_high_po w=\1.\2 }
}]

set extracted [lrange [regexp -all -inline {\S+} $header] 2 end]

if {[lsort $extracted] ne [lsort $ports]} {
    puts stderr "extract: layout ports '$extracted' differ from schematic ports '$ports'"
    quit -noprompt
}

# STRINGS OF HALF STRIPS
if {$cell eq "csb_phase"} {
    source [file join $here strings.tcl]
    set body [strings::merge $body $ports]
}

set handle [open $out w]
puts $handle "* $cell, extracted by Magic from build/layout/$cell.gds by layout/extract.tcl"
puts $handle ".subckt $cell $ports"
puts $handle [join [canonical $body] \n]
puts $handle ".ends"
close $handle
puts "extract: wrote $out"
quit -noprompt
