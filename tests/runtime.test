package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tools runtime.tcl]

set scratch [file join [file dirname [file normalize [info script]]] .. build tests runtime_cases]
file delete -force $scratch
file mkdir $scratch

proc write_log {path text} {
    set path [file join $::scratch $path]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

set tail "Note: Simulation executed from .control section"

# ONE LOG

test seconds-elapsed {the elapsed time of this build is read as wall time} -body {
    runtime::seconds [write_log a.log "pulses = 1.0000\nTotal elapsed time (seconds) = 712.345 \n$tail"]
} -result {712.345 wall}

test seconds-cpu {a build with getrusage gives CPU time} -body {
    runtime::seconds [write_log b.log "Total CPU time (seconds) = 3.5 \n$tail"]
} -result {3.5 cpu}

test seconds-last {of two reports, the later and larger one counts} -body {
    runtime::seconds [write_log c.log "Total elapsed time (seconds) = 10.000 \nx = 1\nTotal elapsed time (seconds) = 25.500 \n$tail"]
} -result {25.500 wall}

test seconds-missing {a log without a time fails} -body {
    runtime::seconds [write_log d.log "Error: no such vector\n$tail"]
} -returnCodes error -match glob -result {*gives no run time}

test seconds-garbled {a time that is not a number fails} -body {
    runtime::seconds [write_log e.log "Total elapsed time (seconds) = ??.??? \n$tail"]
} -returnCodes error -match glob -result {*gives the run time '??.???'}

test seconds-empty {an empty time fails} -body {
    runtime::seconds [write_log f.log "Total elapsed time (seconds) = \n$tail"]
} -returnCodes error -match glob -result {*gives the run time ''}

test seconds-no-log {a missing log fails} -body {
    runtime::seconds [file join $scratch none.log]
} -returnCodes error -match glob -result {no run log at *}

# A CONFIGURATION'S RUNS

set folder [file join $scratch build signoff easel_octet]
write_log build/signoff/easel_octet/spec/rx205/tt/run.log "Total elapsed time (seconds) = 700.0 "
write_log build/signoff/easel_octet/spec/csb_ac/tt_sample_3/run.log "Total elapsed time (seconds) = 2.5 "
write_log build/signoff/easel_octet/faults/lo_reg_kill_a_on_vdd/run/spec/lo_startup/ss_cold/run.log "Total elapsed time (seconds) = 30.0 "
write_log build/signoff/easel_octet/faults/lo_reg_kill_a_on_vdd/run.log "signoff run ...\nSIGNOFF FAIL"
write_log build/signoff/easel_octet/faults/lo_reg_kill_a_on_vdd/build.log "netlist: lo_reg"
write_log build/signoff/easel_octet/spec/logic/tt/command.log "failures = 0\nTotal CPU time (seconds) = 12.5"

test logs-found {own runs and fault reruns are found, the fault's own signoff log is not} -body {
    lmap log [runtime::logs $folder] {string range $log [string length $folder/] end}
} -result {faults/lo_reg_kill_a_on_vdd/run/spec/lo_startup/ss_cold/run.log spec/csb_ac/tt_sample_3/run.log spec/logic/tt/command.log spec/rx205/tt/run.log}

test sum-known {the sum counts every run once} -body {
    lassign [runtime::collect [runtime::logs $folder]] times missing
    list [runtime::sum $times] [llength $missing]
} -result {745.0 0}

test command-kind {a command bench's time is CPU time} -body {
    runtime::seconds [file join $folder spec logic tt command.log]
} -result {12.5 cpu}

test command-missing {a command bench that prints no time is reported, not counted as zero} -body {
    set other [file join $scratch command]
    write_log command/spec/model/tt/command.log "gain_db = 32.1"
    write_log command/spec/rx205/tt/run.log "Total elapsed time (seconds) = 700.0 "
    lassign [runtime::collect [runtime::logs $other]] times missing
    list [runtime::sum $times] [lmap log $missing {file tail [file dirname [file dirname $log]]}]
} -result {700.0 model}

test sum-missing-first {a run without a time is reported, not counted as zero, when it sorts first} -body {
    set other [file join $scratch other]
    write_log other/spec/amp_gain/tt/run.log "Error: simulation interrupted"
    write_log other/spec/rx205/tt/run.log "Total elapsed time (seconds) = 700.0 "
    lassign [runtime::collect [runtime::logs $other]] times missing
    list [runtime::sum $times] [lmap log $missing {file tail [file dirname [file dirname $log]]}]
} -result {700.0 amp_gain}

test sum-missing-last {a run without a time is reported when it sorts last} -body {
    set other [file join $scratch last]
    write_log last/spec/amp_gain/tt/run.log "Total elapsed time (seconds) = 1.5 "
    write_log last/spec/rx605/tt/run.log "Total elapsed time (seconds) = ?"
    lassign [runtime::collect [runtime::logs $other]] times missing
    list [runtime::sum $times] [lmap log $missing {file tail [file dirname [file dirname $log]]}]
} -result {1.5 rx605}

# CHILDREN OF A COMMAND BENCH

test child-known {user and system seconds add up} -body {
    runtime::child_seconds "213.97 15.77\n"
} -result 229.74

test child-failed {the status note of a failed child comes before the times} -body {
    runtime::child_seconds "Command exited with non-zero status 2\n0.50 0.25\n"
} -result 0.75

test child-garbled {a garbled time fails} -body {
    runtime::child_seconds "0:01.02 0.13"
} -returnCodes error -result {CPU time '0:01.02' is not a number}

test child-garbled-digits {a number with a stray letter fails} -body {
    runtime::child_seconds "0.5x 0.10"
} -returnCodes error -result {CPU time '0.5x' is not a number}

test child-empty {an empty time file fails} -body {
    runtime::child_seconds ""
} -returnCodes error -result {CPU time '' is not two numbers}

test timed-known {a child's output, exit status and CPU time} -body {
    lassign [runtime::timed [file join $scratch ok.log] [file join $scratch ok.time] {sh -c {echo done}}] status output seconds
    list $status [string trim $output] [expr {$seconds >= 0}]
} -result {0 done 1}

test timed-exit-status {a failing child returns its own exit status and still its time} -body {
    lassign [runtime::timed [file join $scratch bad.log] [file join $scratch bad.time] {sh -c {echo oops; exit 3}}] status output seconds
    list $status [string trim $output] [expr {$seconds >= 0}]
} -result {3 oops 1}

test timed-no-command {a command that can't start returns the failing status 127} -body {
    lindex [runtime::timed [file join $scratch none.log] [file join $scratch none.time] {/no/such/program}] 0
} -result 127

cleanupTests
