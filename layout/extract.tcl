# Capacitance-only extraction of mixer_core for simulation. Parallel fingers
# are merged into one device with M, because finger-by-finger switches made
# the whole-circuit transients 1.6 times slower for the same answer.

set gds [file normalize build/layout/mixer_core.gds]
set schematic [file normalize build/xschem/mixer_core.spice]
set out [file normalize build/layout/mixer_core.spice]
set flat [file normalize build/layout/mixer_core_flat.spice]

# Magic writes the .ext files into the current folder, which must not be the
# source tree.
cd [file dirname $out]

crashbackups stop
drc off
gds read $gds
load mixer_core
select top cell
expand
flatten mixer_core_flat
load mixer_core_flat
select top cell

# EXTRACTION
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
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
set text [read $handle]
close $handle
if {![regexp -line {^\*\*\.subckt mixer_core (.*)$} $text -> ports]} {
    puts stderr "extract: no mixer_core subcircuit in $schematic"
    quit -noprompt
}

set handle [open $flat r]
set lines [split [read $handle] \n]
close $handle
set body {}
set in_subckt 0
set header {}
foreach line $lines {
    if {[string match {.subckt mixer_core_flat *} $line]} {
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
set extracted [lrange [regexp -all -inline {\S+} $header] 2 end]
if {[lsort $extracted] ne [lsort $ports]} {
    puts stderr "extract: layout ports '$extracted' differ from schematic ports '$ports'"
    quit -noprompt
}

set handle [open $out w]
puts $handle "* mixer_core, extracted by Magic from build/layout/mixer_core.gds by layout/extract.tcl"
puts $handle ".subckt mixer_core $ports"
puts $handle [join [canonical $body] \n]
puts $handle ".ends"
close $handle
puts "extract: wrote $out"
quit -noprompt
