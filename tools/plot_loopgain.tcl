#!/usr/bin/env tclsh

source [file join [file dirname [info script]] loopgain.tcl]

# Eigenmode loop gains of one amp_loop run folder under the deep code, the
# heaviest load, drawn to a PNG with gnuplot
proc plot {folder title output} {
    set scratch [file join build plots loopgain]
    file mkdir $scratch
    set curves {}
    foreach {kind modes} {dm {1 3 5 7} cm {0 2 4 6}} {
        foreach k $modes {
            set stem [file join $folder loop_${kind}_k${k}_deep]
            lassign [loopgain::mode ${stem}_v.dat ${stem}_i.dat] frequencies gains
            set data [file join $scratch ${kind}_k$k.dat]
            set handle [open $data w]
            lassign [loopgain::bode $gains] decibels phases
            foreach f $frequencies db $decibels phase $phases {
                puts $handle [format "%.6e %.4f %.3f" $f $db $phase]
            }
            close $handle
            lappend curves $data [expr {$kind eq "dm" ? "k = $k" : "k = $k, common mode"}]
        }
    }
    set magnitude {}
    set phase {}
    set index 0
    foreach {data label} $curves {
        incr index
        set style [expr {[string match *common* $label] ? "dashtype 2" : "dashtype 1"}]
        lappend magnitude "'$data' using 1:2 with lines linecolor $index $style linewidth 1.5 title '$label'"
        lappend phase "'$data' using 1:(180+\$3) with lines linecolor $index $style linewidth 1.5 notitle"
    }
    set script [file join $scratch loopgain.gp]
    set handle [open $script w]
    puts $handle "set terminal pngcairo size 800,640 font ',10' noenhanced
set output '$output'
set multiplot layout 2,1 title '$title'
set logscale x
set format x '%.0s%c'
set grid
set xrange \[1e5:1e10\]
set ylabel 'loop gain (dB)'
set key outside right
plot [join $magnitude {, }]
set ylabel 'phase margin at f (deg)'
set xlabel 'frequency (Hz)'
set yrange \[-90:270\]
plot [join $phase {, }]
unset multiplot"
    close $handle
    exec gnuplot $script
}

if {[llength $argv] != 3} {
    puts stderr "usage: plot_loopgain.tcl AMP_LOOP_RUN_FOLDER TITLE OUTPUT_PNG"
    exit 1
}
if {[catch {plot {*}$argv} message]} {
    puts stderr "plot_loopgain: $message"
    exit 1
}
