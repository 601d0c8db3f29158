# Capacitance-only extraction of mixer_core for simulation. Parallel fingers
# are merged into one device with M, because finger-by-finger switches made
# the whole-circuit transients 1.6 times slower for the same answer.

set gds build/layout/mixer_core.gds
set schematic build/xschem/mixer_core.spice
set out build/layout/mixer_core.spice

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
ext2spice -o build/layout/mixer_core_flat.spice

# PORTS IN SCHEMATIC ORDER
set handle [open $schematic r]
set text [read $handle]
close $handle
if {![regexp -line {^\*\*\.subckt mixer_core (.*)$} $text -> ports]} {
    puts stderr "extract: no mixer_core subcircuit in $schematic"
    quit -noprompt
}

set handle [open build/layout/mixer_core_flat.spice r]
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
puts $handle "* mixer_core, extracted by Magic from $gds by layout/extract.tcl"
puts $handle ".subckt mixer_core $ports"
puts $handle [join $body \n]
puts $handle ".ends"
close $handle
puts "extract: wrote $out"
quit -noprompt
