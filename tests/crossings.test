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

test run-known {row verdicts of a mixer_ron run} -body {
    set rows [crossings::parse_run mixer_ron tt [case_text crossings_mixer_ron.txt]]
    list [dict keys $rows] [string match "met *" [dict get $rows switch_resistance]]
} -result {switch_resistance 1}

test run-cut-short {a summary with spans and a cut-short tail is read} -body {
    dict keys [crossings::parse_run amp_loop ff_cold_high_rc [case_text crossings_amp_loop.txt]]
} -result {pm_dm pm_cm}

test run-other-corner {a run printed for another corner is not taken} -body {
    crossings::parse_run mixer_ron ff_hot_low_vdd [case_text crossings_mixer_ron.txt]
} -returnCodes error -result {mixer_ron at ff_hot_low_vdd printed no figures}

test run-voided {a run voided by an ngspice error fails} -body {
    crossings::parse_run csb_ac tt "csb_ac tt: ngspice: Error: indexing a scalar (g); see run.log\n"
} -returnCodes error -match glob -result {csb_ac at tt: unreadable figure*}

test run-garbled {a garbled figure in the summary fails} -body {
    crossings::parse_run amp_gain tt "amp_gain tt: a_h3_1=24.8, a_h3_5=2x3\n"
} -returnCodes error -result {amp_gain at tt: unreadable figure 'a_h3_5=2x3'}

test run-empty {a run that printed nothing fails} -body {
    crossings::parse_run amp_gain tt ""
} -returnCodes error -result {amp_gain at tt printed no figures}

# LOG VALUES

test log-known {every printed value of a name, in log order} -body {
    set values [crossings::log_values [list [file join $here cases crossings_post.log]]]
    list [dict get $values pm_dm_deg] [dict get $values pm_cm_deg] [dict get $values a_h3_1]
} -result {{99.874 71.237 180.000} 61.245 3.384558e+01}

test log-span {the span runs from lowest to highest in either order} -body {
    list [crossings::span {99.874 71.237 180.0}] [crossings::span {180.0 71.237 99.874}] \
         [crossings::span {-7.26 -13.6}] [crossings::span {-13.6 -7.26}] [crossings::span {1 1}]
} -result {71.24..180 71.24..180 -13.6..-7.26 -13.6..-7.26 1}

test log-text {a value that is not a number is not taken} -body {
    set values [crossings::log_values [list [write_case text.log "pulses = none\npulses = 1\n"]]]
    dict get $values pulses
} -result 1

test log-none {a span of no values fails} -body {
    crossings::span {}
} -returnCodes error -result {no values}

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

# ROWS WITH A CONDITION OF THEIR OWN

set own_text {
[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"

[[spec]]
name = "plain"
figure = "amp_gain.a_h3_5"
min = 20

[[spec]]
name = "hot_low_supply"
figure = "amp_gain.a_h3_5"
min = 20
corners = ["ff_cold"]
at = {vdd = 1.62, temp = 85}
}

test own-known {the row's corner takes the row's supply and temperature} -body {
    crossings::own_conditions $own_text
} -result {hot_low_supply {{process ff res low vdd 1.62 temp 85}}}

test own-all-corners {a row without corners is judged at every corner} -body {
    set text "$own_text\n\[\[spec\]\]\nname = \"cold\"\nat = {temp = -40}\n"
    dict get [crossings::own_conditions $text] cold
} -result {{process ff res low vdd 1.98 temp -40} {process ss res high vdd 1.62 temp -40}}

test own-match {the fast, hot, low-supply, low-passive crossing matches and its cold neighbours do not} -body {
    set conditions [dict get [crossings::own_conditions $own_text] hot_low_supply]
    lmap crossing {
        {name ff_hot_low_vdd process ff vdd 1.62 temp 85 res low}
        {name ss_cold_low_rc process ss vdd 1.62 temp -40 res low}
        {name ff_hot_low_vdd_high_rc process ff vdd 1.62 temp 85 res high}
        {name ff_cold_high_rc process ff vdd 1.98 temp -40 res high}
    } {crossings::matches $conditions $crossing}
} -result {1 0 0 0}

test own-match-number-forms {1.62 and 1.620 are the same supply} -body {
    crossings::matches {{process ff res low vdd 1.620 temp 85.0}} {process ff vdd 1.62 temp 85 res low}
} -result 1

test own-unknown-corner {a row on a corner that does not exist fails} -body {
    crossings::own_conditions [string map {{corners = ["ff_cold"]} {corners = ["nowhere"]}} $own_text]
} -returnCodes error -result {row hot_low_supply: no corner nowhere}

test own-garbled {an unreadable condition fails} -body {
    crossings::own_conditions [string map {{vdd = 1.62} {vdd = low}} $own_text]
} -returnCodes error -match glob -result {row hot_low_supply: unreadable condition*}

test own-unreadable-line {a line that is not key = value fails} -body {
    crossings::blocks "\[\[spec\]\]\nname = \"x\"\nthis is not toml\n" spec
} -returnCodes error -result {unreadable line 'this is not toml' in a spec table}

test blocks-array-lines {an array over several lines is one value} -body {
    set fields [lindex [crossings::blocks "\[\[spec\]\]\nname = \"x\"\nout_of_reach = \[\n    \"a.md\",\n    \"b.md\",\n\]\nmin = 20\n" spec] 0]
    list [dict get $fields out_of_reach] [dict get $fields min]
} -result {{[ "a.md", "b.md", ]} 20}

test blocks-array-open {an array that is never closed fails} -body {
    crossings::blocks "\[\[spec\]\]\nname = \"x\"\nout_of_reach = \[\n    \"a.md\",\n" spec
} -returnCodes error -match glob -result {an array that is never closed*}

test own-project {the project's own rows: amp_gain_hot_low_supply matches ff_hot_low_vdd alone} -body {
    set text [crossings::read_text [file join $here .. signoff easel_octet.limits.toml]]
    append text \n [crossings::read_text [file join $here .. signoff easel_octet.toml]]
    set conditions [dict get [crossings::own_conditions $text] amp_gain_hot_low_supply]
    set hits {}
    foreach crossing [crossings::blocks [crossings::read_text [file join $here .. crossings easel_octet.toml]] corner] {
        if {[crossings::matches $conditions $crossing]} {
            lappend hits [dict get $crossing name]
        }
    }
    set hits
} -result ff_hot_low_vdd

file delete -force $scratch
cleanupTests
