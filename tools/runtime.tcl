namespace eval runtime {}

# ngspice's rusage totalcputime prints "Total elapsed time" in this build,
# which has neither getrusage nor times and reads the clock since start-up, so
# the figure is wall time. With num_threads=1 it bounds the CPU time from
# above. A build with getrusage prints "Total CPU time" instead. Returns the
# seconds and wall or cpu.
proc runtime::seconds {log} {
    if {![file readable $log]} {
        error "no run log at $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set found [regexp -all -inline -line {^\s*Total (elapsed|CPU) time \(seconds\) = (\S*)} $text]
    if {![llength $found]} {
        error "$log gives no run time"
    }
    # the last report counts from start-up, so it holds the earlier ones
    lassign [lrange $found end-2 end] line kind value
    if {![string is double -strict $value] || $value != $value || $value < 0 || $value > 1e9} {
        error "$log gives the run time '$value'"
    }
    return [list $value [expr {$kind eq "CPU" ? "cpu" : "wall"}]]
}

# Run logs of a configuration's own runs and of the runs of its planted
# faults. A deck writes run.log, a command bench command.log.
proc runtime::logs {folder} {
    set logs {}
    foreach spec [concat [list [file join $folder spec]] [glob -nocomplain -types d -directory $folder faults/*/run/spec]] {
        foreach pattern {*/*/run.log */*/*/run.log */*/command.log} {
            lappend logs {*}[glob -nocomplain -types f -directory $spec $pattern]
        }
    }
    return [lsort $logs]
}

# {log {seconds kind}} pairs for the logs that give a time, and the logs that don't
proc runtime::collect {logs} {
    set times {}
    set missing {}
    foreach log $logs {
        if {[catch {seconds $log} value]} {
            lappend missing $log
        } else {
            lappend times $log $value
        }
    }
    return [list $times $missing]
}

proc runtime::sum {times} {
    set total 0.0
    foreach {log value} $times {
        set total [expr {$total + [lindex $value 0]}]
    }
    return $total
}

# CHILDREN OF A COMMAND BENCH

# User plus system seconds from what /usr/bin/time -f "%U %S" wrote. A failed
# child's status note comes first, so the times are the last line.
proc runtime::child_seconds {text} {
    set numbers [regexp -all -inline {\S+} [lindex [split [string trim $text] \n] end]]
    if {[llength $numbers] != 2} {
        error "CPU time '[string trim $text]' is not two numbers"
    }
    set total 0.0
    foreach number $numbers {
        if {![regexp {^[0-9]+(\.[0-9]*)?$} $number]} {
            error "CPU time '$number' is not a number"
        }
        set total [expr {$total + $number}]
    }
    return $total
}

# Runs a command under /usr/bin/time with its output in LOG and its times in
# TIMES. Returns {exit_status output cpu_seconds}. A command that can't start,
# or leaves no time, fails.
proc runtime::timed {log times command} {
    file delete $times
    set status 0
    if {[catch {exec /usr/bin/time -f "%U %S" -o $times {*}$command >$log 2>@1} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "[lindex $command 0]: $message"
        }
        set status [lindex $code 2]
    }
    set handle [open $log r]
    set output [read $handle]
    close $handle
    if {![file exists $times]} {
        error "[lindex $command 0]: /usr/bin/time wrote no CPU time"
    }
    set handle [open $times r]
    set seconds [child_seconds [read $handle]]
    close $handle
    return [list $status $output $seconds]
}
