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
