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

# LO TUNING

test on-fraction-scaled {edges that lose 10 % of a pulse at 200 MHz lose 11 % at 220 MHz and 9 % at 180 MHz} -body {
    list [format %.3f [model_plots::on_fraction_at 0.9 220e6]] [format %.3f [model_plots::on_fraction_at 0.9 180e6]] \
         [format %.3f [model_plots::on_fraction_at 0.9 200e6]]
} -result {0.890 0.910 0.900}

test lo-results-known {figures at each LO from the Icarus values, rejections from the third-harmonic tones} -body {
    set values [dict create s11_0_0 -20 s11_0_2 -15 gain_0_0 32 gain_0_2 31 third_0_0 27 third_0_1 19 third_0_2 16.5 \
        s11_0_1 -19 gain_0_1 31.5]
    set figures [lindex [model_plots::lo_results $values {180e6}] 0]
    lmap name {rx205.s11_db rx605.s11_deep_db rx205.gain_db rx605.gain_deep_db rx605.rejection_db rx605.rejection_deep_db} {
        dict get $figures $name
    }
} -result {-20 -15 32 31 8 10.5}

test lo-results-missing {a value that Icarus did not print fails} -body {
    model_plots::lo_results [dict create s11_0_0 -20] {180e6}
} -returnCodes error -match glob -result {*not known in dictionary}

proc lo_rows {} {
    return [list \
        [dict create name s11 bench rx205 figure s11_db min {} max -10 corners {}] \
        [dict create name h3_rejection bench rx605 figure rejection_db min 5 max {} corners {}] \
        [dict create name rejection_deep bench rx605 figure rejection_deep_db min 10 max {} corners {}]]
}

test lo-holds-known {an LO holds only where every row does} -body {
    set good [dict create rx205.s11_db -12 rx605.rejection_db 8 rx605.rejection_deep_db 10.1]
    list [model_plots::lo_holds [lo_rows] $good] \
         [model_plots::lo_holds [lo_rows] [dict replace $good rx205.s11_db -9.9]] \
         [model_plots::lo_holds [lo_rows] [dict replace $good rx605.rejection_deep_db 9.9]]
} -result {1 0 0}

test lo-span-known {the span around 200 MHz where every corner holds} -body {
    list [model_plots::span_holding {170 180 190 200 210 220 230} {0 1 1 1 1 1 0} 200] \
         [model_plots::span_holding {170 180 190 200 210 220 230} {1 1 0 1 1 1 1} 200] \
         [model_plots::span_holding {190 200 210} {1 0 1} 200]
} -result {{180 220} {200 230} {}}

test lo-plot-garbled {a garbled line of transistor points fails} -body {
    set path [file join [file dirname [file normalize [info script]]] .. build tests lo_points_garbled.txt]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "# corner clk_in_mhz f_lo_mhz s11_db s11_deep_db gain_db gain_deep_db rejection_db rejection_deep_db"
    puts $handle "tt 720 180 -24.1 -20.3 32.7 31.9 8.6 1O.5"
    close $handle
    model_plots::lo_plot [file dirname $path] $path
} -returnCodes error -match glob -result {*'1O.5' is not a number}

cleanupTests
