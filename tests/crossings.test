package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools crossings.tcl]

set scratch [file join $here .. build tests crossings_cases]
file mkdir $scratch

proc case_text {name} {
    set handle [open [file join $::here cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_case {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# BENCH OUTPUT

test run-known {figures and row verdict of a mixer_ron run} -body {
    set parsed [crossings::parse_run mixer_ron tt [case_text crossings_mixer_ron.txt]]
    list [dict get $parsed figures] [dict keys [dict get $parsed rows]] \
         [string match "met *" [dict get $parsed rows switch_resistance]]
} -result {{rsw_ohm 8.707 crf_pf 0.77357} switch_resistance 1}

test run-other-corner {a run printed for another corner is not taken} -body {
    crossings::parse_run mixer_ron ff_hot_low_vdd [case_text crossings_mixer_ron.txt]
} -returnCodes error -result {mixer_ron at ff_hot_low_vdd printed no figures}

test run-voided {a run voided by an ngspice error fails} -body {
    crossings::parse_run csb_ac tt "csb_ac tt: ngspice: Error: indexing a scalar (g); see run.log\n"
} -returnCodes error -match glob -result {csb_ac at tt: unreadable figure*}

test run-empty {a run that printed nothing fails} -body {
    crossings::parse_run amp_gain tt ""
} -returnCodes error -result {amp_gain at tt printed no figures}

# CONFIGURATION

test corners-order {corners come in file order, bench names are not taken} -body {
    crossings::corners [write_case two.toml {include = "signoff/easel_octet.toml"

[[corner]]
name = "b_second"
process = "ff"

[[corner]]
name = "a_first"
process = "ss"

[[bench]]
name = "extra"
}]
} -result {b_second a_first}

test corners-none {a configuration without corners fails} -body {
    crossings::corners [write_case none.toml "include = \"signoff/easel_octet.toml\"\n"]
} -returnCodes error -match glob -result {*defines no corner}

test corners-nameless {a corner without a name fails} -body {
    crossings::corners [write_case nameless.toml "\[\[corner\]\]\nprocess = \"ss\"\n\[\[bench\]\]\nname = \"x\"\n"]
} -returnCodes error -match glob -result {*a corner without a name}

test corners-project {the crossing configuration holds the five crossings} -body {
    llength [crossings::corners [file join $here .. crossings easel_octet.toml]]
} -result 5

file delete -force $scratch
cleanupTests
