package require tcltest
namespace import ::tcltest::*

set tests_folder [file dirname [file normalize [info script]]]
source [file join $tests_folder .. tools blocker_tran.tcl]

set cases [file join $tests_folder cases blocker]
set scratch [file join $tests_folder .. build tests blocker_cases]
file mkdir $scratch

# SYNTHETIC RUN

# Table of one run on an uneven grid: each output carries the wanted 5 MHz
# tone of its own amplitude and a 7.5 MHz blocker, the source a 205 MHz tone
# of 10 mV EMF and a 607.5 MHz blocker of blocker_dbm available
proc write_run {name wanted {blocker_dbm -20.0} {blocker_out 0.5}} {
    set pi [expr {acos(-1.0)}]
    set emf [expr {2.0 * sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** ($blocker_dbm / 10.0))}]
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle "time v(src) v(bb_p0) v(bb_p1) v(bb_p2) v(bb_p3) v(bb_n0) v(bb_n1) v(bb_n2) v(bb_n3) v(xdut.bi0) v(xdut.bi4) v(xdut.xcore.rf)"
    set t 121e-9
    set step 0
    while {$t <= 525e-9} {
        set source [expr {10e-3 * cos(2 * $pi * 205e6 * $t) + $emf * cos(2 * $pi * 607.5e6 * $t)}]
        set line [format "%.12e %.9e" $t $source]
        set p {}
        set n {}
        foreach amplitude $wanted j {0 1 2 3} {
            set v [expr {$amplitude * cos(2 * $pi * 5e6 * $t + $j * $pi / 4) + $blocker_out * cos(2 * $pi * 7.5e6 * $t + 3 * $j * $pi / 4)}]
            lappend p [expr {0.45 + $v / 2}]
            lappend n [expr {0.45 - $v / 2}]
        }
        foreach v [concat $p $n] {
            append line [format " %.9e" $v]
        }
        set bi [expr {0.02 * cos(2 * $pi * 7.5e6 * $t)}]
        append line [format " %.9e %.9e %.9e" [expr {0.45 + $bi / 2}] [expr {0.45 - $bi / 2}] \
            [expr {0.45 + 0.03 * cos(2 * $pi * 607.5e6 * $t)}]]
        puts $handle $line
        incr step
        set t [expr {$t + (($step % 3) ? 37e-12 : 53e-12)}]
    }
    close $handle
    return $path
}

set run_path [write_run run.dat {0.2 0.2 0.1 0.2}]
set run_table [baseband::read_table $run_path]

# WANTED GAIN AND BLOCKER

test gains-known {0.2 V of wanted tone from a 10 mV EMF is 32.04 dB, beside the blocker} -body {
    lmap gain [blocker::gains_db $run_table] {format %.2f $gain}
} -result {32.04 32.04 26.02 32.04}

test gains-window-restored {the rx205 window is left as it was} -body {
    blocker::gains_db $run_table
    list $baseband::start $baseband::window
} -result {125e-9 200e-9}

test level-known {the source carries -20 dBm available} -body {
    format %.2f [blocker::level_dbm $run_table]
} -result -20.00

test swings-known {blocker amplitudes at the output, the input and the RF node} -body {
    set swings [blocker::swings $run_table]
    lmap name {output_v input_v rf_v} {format %.3f [dict get $swings $name]}
} -result {0.500 0.020 0.030}

test swings-lowest {the lowest output node lies below the common mode by half the peak} -body {
    set swings [blocker::swings $run_table]
    expr {[dict get $swings output_lowest_v] < 0.45 - 0.3 && [dict get $swings output_peak_v] > 0.6}
} -result 1

test run-missing {a missing table fails} -body {
    blocker::main [list [file join $scratch absent.dat]]
} -returnCodes error -match glob -result {no table at *}

test run-garbled {a table with a word in place of a number fails} -body {
    blocker::main [list [file join $cases garbled.dat]]
} -returnCodes error -match glob -result {*is not a number}

# RUN FOLDERS

proc place_run {corner sel level table} {
    set folder [file join [blocker_tran::folder $corner $sel $level] spec rx_blocker run]
    file mkdir $folder
    file copy -force $table [file join $folder rx_blocker.dat]
}

set blocker_tran::runs_folder [file join $scratch runs]
file delete -force $blocker_tran::runs_folder
place_run tt 0 -20.0 $run_path
set printed "rx_blocker tt blocker_dbm=-20.0 sel=0.0: wanted_out0_db=32.04, wanted_db=26.02"

test result-known {a finished run gives its gains and the blocker it carried} -body {
    set run [blocker_tran::result tt 0 -20.0 $printed]
    list [format %.2f [lindex [dict get $run gains] 2]] [format %.2f [dict get $run read]]
} -result {26.02 -20.00}

test result-wrong-level {a run whose source carries another level fails} -body {
    place_run tt 1 -18.0 $run_path
    blocker_tran::result tt 1 -18.0 $printed
} -returnCodes error -result {the source carries -20.00 dBm, not -18.0 dBm}

test result-not-printed {a run whose post printed nothing fails} -body {
    blocker_tran::result tt 0 -20.0 "rx_blocker tt blocker_dbm=-20.0 sel=0.0: no line 'name = number' was printed"
} -returnCodes error -match glob -result {signoff printed no result*}

test result-missing {a run without its table fails} -body {
    blocker_tran::result tt 0 -16.0 $printed
} -returnCodes error -match glob -result {0 tables of rx_blocker in *}

# DROP

test drop-worst-both-orders {the largest loss of any output, whichever output it is} -body {
    list [format %.2f [blocker::drop_db {32.0 31.0 30.0 33.0} {31.0 30.5 28.7 32.9}]] \
         [format %.2f [blocker::drop_db {33.0 30.0 31.0 32.0} {32.9 28.7 30.5 31.0}]]
} -result {1.30 1.30}

test drop-sign {a gain that rises gives a negative drop} -body {
    format %.2f [blocker::drop_db {32.0 32.0} {32.5 32.25}]
} -result -0.25

test drop-unequal {runs of different output counts fail} -body {
    blocker::drop_db {32.0 32.0 32.0 32.0} {31.0 31.0 31.0}
} -returnCodes error -result {the runs have 4 and 3 outputs}

test drop-garbled {a gain that is not a number fails} -body {
    blocker::drop_db {32.0 nan} {31.0 31.0}
} -returnCodes error -match glob -result {*is not a number}

# 1 DB POINT

test point-log {drops of 0.5 and 2 dB 2 dB apart put 1 dB halfway, both orders} -body {
    list [format %.2f [blocker::point_dbm {{-20 0.5} {-18 2.0}}]] \
         [format %.2f [blocker::point_dbm {{-18 2.0} {-20 0.5}}]]
} -result {-19.00 -19.00}

test point-linear {a drop at or below zero is interpolated linearly} -body {
    format %.2f [blocker::point_dbm {{-18 1.9} {-20 -0.1}}]
} -result -18.90

test point-first-bracket {the lowest bracket is taken} -body {
    format %.2f [blocker::point_dbm {{-14 8.0} {-20 0.25} {-16 4.0} {-18 1.0}}]
} -result -18.00

test point-none {drops that never reach 1 dB fail} -body {
    blocker::point_dbm {{-20 0.2} {-18 0.6}}
} -returnCodes error -result {no two levels lie either side of 1.0 dB}

test point-one {one level is not enough} -body {
    blocker::point_dbm {{-20 2.0}}
} -returnCodes error -result {the 1 dB point needs two levels, not 1}

test point-garbled {a point without its drop fails} -body {
    blocker::point_dbm {{-20 0.5} {-18}}
} -returnCodes error -result {a point needs a level and a drop, not '-18'}

# SEARCH

test next-start {an empty search starts at its start} -body {
    blocker::next_dbm {} -19 2 5
} -result -19

test next-up-down {the search steps up below 1 dB and down above it} -body {
    list [blocker::next_dbm {{-19 0.4}} -19 2 5] [blocker::next_dbm {{-19 1.6}} -19 2 5] \
         [blocker::next_dbm {{-17 0.7} {-19 0.4}} -19 2 5] [blocker::next_dbm {{-21 1.2} {-19 1.6}} -19 2 5]
} -result {-17 -21 -15 -23}

test next-done {a bracket ends the search} -body {
    blocker::next_dbm {{-17 1.4} {-19 0.4}} -19 2 5
} -result {}

test next-limit {the search gives up after its count of levels} -body {
    blocker::next_dbm {{-19 0.1} {-17 0.2} {-15 0.3}} -19 2 3
} -returnCodes error -result {no 1 dB point within 3 levels}

# SEARCH ON STAND-IN RUNS

test search-known {two chains find -18 dBm from the reference and two levels each} -body {
    set blocker_tran::runs_folder [file join $scratch search]
    file delete -force $blocker_tran::runs_folder
    proc blocker_tran::command {corner sel level} {
        return [list [info nameofexecutable] [file join $::cases fake_signoff.tcl] $corner $sel $level [folder $corner $sel $level]]
    }
    set state [blocker_tran::search {{tt 0} {tt 1}}]
    lmap chain {{tt 0} {tt 1}} {
        list [format %.2f [dict get $state $chain point]] [lmap run [dict get $state $chain runs] {lindex $run 0}]
    }
} -output {*} -match glob -result {{-18.00 {-40 -19 -17}} {-18.00 {-40 -13 -15 -17 -19}}}

# DATA FILE

test data-known {runs and points read back} -body {
    lassign [blocker_tran::read_data [file join $cases transistors.txt]] runs points
    list [llength $runs] [dict get $points tt,1] [lindex $runs 1 2]
} -result {3 -12.61 -13.0}

test data-written {a written file reads back the same point} -body {
    set state [dict create {tt 0} [dict create runs {{-40.0 -40.0 32.7 0.0 0.01 0.001 0.001 0.02 0.44}} point -18.93]]
    set path [file join $scratch written.txt]
    blocker_tran::write $path $state
    lassign [blocker_tran::read_data $path] runs points
    list [llength $runs] [dict get $points tt,0]
} -result {1 -18.93}

test data-missing {a missing data file fails} -body {
    blocker_tran::read_data [file join $cases absent.txt]
} -returnCodes error -match glob -result {no transistor blocker data at *}

test data-garbled {a run with a word in place of a number fails} -body {
    blocker_tran::read_data [file join $cases transistors_garbled.txt]
} -returnCodes error -match glob -result {*line 5*is not a number}

test data-no-point {a file without a 1 dB point fails} -body {
    blocker_tran::read_data [file join $cases transistors_no_point.txt]
} -returnCodes error -match glob -result {*holds no 1 dB point}

test data-no-commit {a file that does not name its commit fails} -body {
    blocker_tran::read_data [file join $cases transistors_no_commit.txt]
} -returnCodes error -match glob -result {*does not name its commit}

cleanupTests
