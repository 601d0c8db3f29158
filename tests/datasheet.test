package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools datasheet.tcl]

set scratch [file join $here .. build tests datasheet_cases]
file mkdir $scratch
set values_path [file join $here cases datasheet_values.csv]

proc write_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set values [datasheet::read_values $values_path]

# KNOWN ANSWERS

test least-and-greatest {the smallest and largest over corners, in file order and not} -body {
    list [datasheet::statistic $values gain min] [datasheet::statistic $values gain max] \
         [datasheet::statistic $values s11 min] [datasheet::statistic $values s11 max]
} -result {31.25 33.75 -26.9 -13.2}

test typical-is-tt {typical is the tt value, not the mean over corners} -body {
    datasheet::statistic $values gain typ
} -result 32.5

test typical-of-samples {typical of a mismatch row is the mean of its samples} -body {
    list [datasheet::statistic $values h3_ratio typ] [datasheet::statistic $values h3_ratio min] \
         [datasheet::statistic $values h3_ratio max]
} -result {5.5 5 6}

test fill {tokens are replaced and the run is named} -body {
    datasheet::fill "| gain | {min:gain} | {typ:gain} | {max:gain} |\nrun {run}\n" $values "run A"
} -result "| gain | 31.25 | 32.5 | 33.75 |\nrun run A\n"

test format {four significant digits, no trailing zeros} -body {
    list [datasheet::format_value 2.950] [datasheet::format_value 21.34834] [datasheet::format_value -13.2541] \
         [datasheet::format_value 1e-9]
} -result {2.95 21.35 -13.25 1e-09}

# BROKEN INPUTS

test single-corner-typical {a row measured only away from tt has no typical value} -body {
    datasheet::statistic $values noise typ
} -returnCodes error -match glob -result {*no single typical*}

test missing-row {a token naming a row the run lacks fails} -body {
    datasheet::fill "{max:pm_dm} {run}" $values "run A"
} -returnCodes error -match glob -result {*no value of row pm_dm*}

test unknown-kind {an unknown statistic fails} -body {
    datasheet::fill "{mean:gain} {run}" $values "run A"
} -returnCodes error -match glob -result {*unknown statistic*}

test no-run {a template that does not name its run fails} -body {
    datasheet::fill "{max:gain}" $values "run A"
} -returnCodes error -match glob -result {*does not name its run*}

test missing-file {a missing values file fails} -body {
    datasheet::read_values [file join $scratch none.csv]
} -returnCodes error -match glob -result {no values at*}

test garbled-value {a value that is not a number fails} -body {
    datasheet::read_values [write_file garbled.csv "row,where,value,unit,netlist\ngain,tt,n/a,dB,schematic\n"]
} -returnCodes error -match glob -result {*is not a number*}

test garbled-header {a file of another layout fails} -body {
    datasheet::read_values [write_file header.csv "row,value\ngain,32\n"]
} -returnCodes error -match glob -result {*unexpected header*}

test empty {a file with a header alone fails} -body {
    datasheet::read_values [write_file empty.csv "row,where,value,unit,netlist\n"]
} -returnCodes error -match glob -result {*holds no values*}

cleanupTests
