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

cleanupTests
