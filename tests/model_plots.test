package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tools model_plots.tcl]

# SWEEP READING

test values-known {Icarus lines are read by name} -body {
    dict get [model_plots::values "s11_205_0 = -2.7e+01\ngain_605_1 = 1.9e+01\n\$finish called at 1\n"] s11_205_0
} -result -2.7e+01

test values-garbled-skipped-name {a line with spaces in its name is not a value} -body {
    dict size [model_plots::values "VCD info: dumpfile = x y\n"]
} -result 0

test crossing-rising {compression reaches 1 dB between two levels} -body {
    format %.2f [model_plots::crossing {-30 -28 -26} {0.2 0.6 1.4} 1.0]
} -result -27.00

test crossing-falling {a falling sweep crosses too} -body {
    format %.2f [model_plots::crossing {100 110 120} {-5 -12 -20} -10.0]
} -result 107.14

test crossing-none {a sweep that never reaches the level gives nothing} -body {
    model_plots::crossing {-30 -28} {0.1 0.2} 1.0
} -result {}

test band-known {the band below -10 dB around 205 MHz} -body {
    model_plots::band_below {180 190 200 210 220 230} {-8 -12 -25 -30 -11 -9} -10.0 205
} -result {190 220}

test band-edges-both-orders {the nearest point is found from either side} -body {
    list [model_plots::band_below {200 204 206 210} {-9 -15 -15 -9} -10.0 205] \
         [model_plots::band_below {200 210} {-15 -9} -10.0 205]
} -result {{204 206} {200 200}}

test band-none {no band when the centre itself is above the level} -body {
    model_plots::band_below {200 205 210} {-12 -8 -12} -10.0 205
} -result {}

test megahertz-names {blocker frequencies name their files without trailing zeros} -body {
    list [model_plots::megahertz 607.5e6] [model_plots::megahertz 220e6] [model_plots::level_tag -18] [model_plots::level_tag 0]
} -result {607.5 220 m18 0}

test parameters-failure {a corner whose benches fail is an error, never a zero} -body {
    set model_plots::config [file join [file dirname [file normalize [info script]]] cases model absent.toml]
    model_plots::parameters test tt
} -returnCodes error -match glob -result {parameter benches failed at tt:*}

cleanupTests
