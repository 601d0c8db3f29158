#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set table spice/csb_codes.spice
set modes rtl/csb_modes.svh

# H3 of the deep mode, chosen with the model for 10 dB of 605 MHz rejection
# against the H3 = 1 code at every corner (doc/codes.md)
set h3_deep 7
source tools/csb_code.tcl

proc codes {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach name {code_h3_1 code_h3_5 code_deep} {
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
    lassign [measured amp_gain {a_h3_1 a_h3_5 a_deep}] a1 a5 a_deep
    exec tclsh tools/csb_code.tcl -bits_us $bits -a_h3_1 $a1 -a_h3_5 $a5 -a_deep $a_deep -h3_deep $h3_deep \
        -rsw $rsw -crf ${crf}e-12 -out $table -rtl $modes >@stdout 2>@stderr
    set after [codes $table]
    puts "pass $pass: A = $a1, $a5 and $a_deep, codes $before -> $after"
    if {$after eq $before} {
        exit 0
    }
}
puts stderr "csb_iterate: codes still moving after six passes"
exit 1
