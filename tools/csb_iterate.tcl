#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set table spice/csb_codes.spice
set modes rtl/csb_modes.svh
source tools/csb_code.tcl

proc codes {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach name {code_h3_1 code_h3_5} {
        if {![regexp -line "^\\.param $name = (\\d+)\$" $text -> value]} {
            error "$path has no $name"
        }
        lappend result $value
    }
    return $result
}

proc measured {bench names} {
    set output [exec signoff sim signoff/easel_octet.toml $bench --corner tt 2>@1]
    if {[catch {csb_code::figures $output $names} result]} {
        error "$bench: $result\n$output"
    }
    return $result
}

lassign [measured mixer_ron {rsw_ohm crf_pf}] rsw crf
set bits [measured csb_legs [csb_code::bit_names]]

# Gain under each code's own load, then new codes, until they stop moving
for {set pass 1} {$pass <= 6} {incr pass} {
    set before [codes $table]
    lassign [measured amp_gain {a_h3_1 a_h3_5}] a1 a5
    exec tclsh tools/csb_code.tcl -bits_us $bits -a_h3_1 $a1 -a_h3_5 $a5 -rsw $rsw \
        -crf ${crf}e-12 -out $table -rtl $modes >@stdout 2>@stderr
    set after [codes $table]
    puts "pass $pass: A = $a1 and $a5, codes $before -> $after"
    if {$after eq $before} {
        exit 0
    }
}
puts stderr "csb_iterate: codes still moving after six passes"
exit 1
