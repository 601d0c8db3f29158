#!/usr/bin/env tclsh

source [file join [file dirname [info script]] runtime.tcl]

set status 0
set total 0.0
set runs 0
set unknown 0
# At most four runs at a time. ngspice reports only wall time in this build,
# and eight runs sharing eight cores stretched each run to about 1.5 times
# its time alone, which the sum would count as CPU time.
set cores [exec nproc]
set jobs [expr {min(4, $cores)}]

# Where cores are left over, the configurations run side by side, so the
# single-threaded DRC of the drawn core overlaps the whole-receiver benches.
# Each run's output is gathered and printed whole when it ends.
proc gather {channel name} {
    append ::output($name) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set ::failed($name) [catch {close $channel}]
        incr ::left -1
    }
}

set left 0
foreach config $argv {
    set name [file rootname [file tail $config]]
    set output($name) "signoff run -j $jobs $config\n"
    set channel [open |[list signoff run -j $jobs $config 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list gather $channel $name]
    incr left
    if {$cores <= $jobs} {
        while {$left > 0} {
            vwait left
        }
    }
}
while {$left > 0} {
    vwait left
}

foreach config $argv {
    set name [file rootname [file tail $config]]
    puts -nonewline $output($name)
    if {$failed($name)} {
        set status 1
    }

    # RUN TIMES, FAULT RERUNS INCLUDED
    set folder [file join build signoff $name]
    lassign [runtime::collect [runtime::logs $folder]] times missing
    foreach {log value} $times {
        lassign $value seconds kind
        set run [file dirname [string range $log [string length $folder/] end]]
        puts [format "%-4s %-50s %8.1f s" $kind $name/$run $seconds]
    }
    foreach log $missing {
        set run [file dirname [string range $log [string length $folder/] end]]
        puts [format "time %-50s     none" $name/$run]
        incr unknown
    }
    set total [expr {$total + [runtime::sum $times]}]
    incr runs [expr {[llength $times] / 2}]
}

# A run without a time leaves the sum unknown and fails the whole.
if {$unknown} {
    puts "bench sum unknown: $unknown runs give no time"
    set status 1
} elseif {$runs == 0} {
    puts "bench sum unknown: no run logs found"
    set status 1
} else {
    puts [format "bench sum %.0f s (%.1f min) over %d runs" $total [expr {$total / 60.0}] $runs]
}
exit $status
