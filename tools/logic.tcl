#!/usr/bin/env tclsh

source [file join [file dirname [info script]] runtime.tcl]

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable usage {usage: tclsh tools/logic.tcl ?-model FILE? ?-codes FILE? ?-dir FOLDER?}

    # Bench, its top-level sources, and whether it prints unknown outputs
    variable benches {
        csb_ctrl_tb       {tb/csb_ctrl_tb.sv rtl/csb_ctrl.sv MODEL}       0
        csb_ctrl_reset_tb {tb/csb_ctrl_reset_tb.sv rtl/csb_ctrl.sv}      1
    }
}

# CODE TABLE

# Codes of the table as {code_h3_1 N code_h3_5 N code_deep N}, read from the
# .param lines
proc logic::codes {text} {
    set result {}
    foreach name {code_h3_1 code_h3_5 code_deep} {
        set found [regexp -all -inline -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $text]
        if {[llength $found] == 0} {
            error "the code table has no $name"
        }
        if {[llength $found] > 2} {
            error "the code table sets $name more than once"
        }
        set value [lindex $found 1]
        if {![regexp {^[0-9]+$} $value] || $value >= (1 << 15)} {
            error "$name '$value' is not a 15-bit code"
        }
        dict set result $name [scan $value %d]
    }
    return $result
}

# BENCH OUTPUT

# {checks N failures N unknown N} from a bench's output. The summary line must
# appear exactly once, and its failure count must match the FAIL lines.
proc logic::summary {bench text with_unknown} {
    set pattern "^$bench: (\\d+) checks, (\\d+) failures(?:, (\\d+) unknown outputs)?\$"
    set lines [regexp -all -inline -line $pattern $text]
    if {[llength $lines] == 0} {
        error "$bench printed no summary line"
    }
    if {[llength $lines] > 4} {
        error "$bench printed more than one summary line"
    }
    lassign $lines -> checks failures unknown
    if {$with_unknown && $unknown eq {}} {
        error "$bench printed no count of unknown outputs"
    }
    if {!$with_unknown && $unknown ne {}} {
        error "$bench printed a count of unknown outputs it does not own"
    }
    set listed [llength [regexp -all -inline -line {^FAIL: } $text]]
    if {$listed != $failures} {
        error "$bench counts $failures failures but lists $listed"
    }
    if {$checks == 0 && $failures == 0} {
        error "$bench ran no checks"
    }
    if {$unknown eq {}} {
        set unknown 0
    }
    return [dict create checks [scan $checks %d] failures [scan $failures %d] unknown [scan $unknown %d]]
}

# MAIN

proc logic::read_text {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc logic::main {arguments} {
    variable root
    variable usage
    variable benches
    set model model/easel_octet_model.sv
    set table spice/csb_codes.spice
    set folder {}
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    }
    foreach {option value} $arguments {
        if {$value eq {}} {
            error "option $option needs a value\n$usage"
        }
        switch -- $option {
            -model {set model $value}
            -codes {set table $value}
            -dir   {set folder $value}
            default {error "unknown option $option\n$usage"}
        }
    }
    cd $root
    if {$folder eq {}} {
        set folder build/logic
    }
    file mkdir $folder
    set folder [file normalize $folder]

    set codes [codes [read_text $table]]
    set plusargs [lmap {name value} $codes {string cat + $name = $value}]

    set cpu 0.0
    set failures 0
    set unknown 0
    foreach {bench sources with_unknown} $benches {
        set sources [lmap source $sources {expr {$source eq "MODEL" ? $model : $source}}]
        foreach source $sources {
            if {![file isfile $source]} {
                error "$bench: missing file $source"
            }
        }
        set image [file join $folder $bench.vvp]
        file delete $image

        lassign [runtime::timed [file join $folder $bench.compile.log] [file join $folder $bench.compile.time] \
            [list iverilog -g2012 -I rtl -I tb -o $image {*}$sources]] status output seconds
        set cpu [expr {$cpu + $seconds}]
        if {$status || ![file isfile $image]} {
            error "$bench does not compile:\n$output"
        }

        lassign [runtime::timed [file join $folder $bench.log] [file join $folder $bench.time] \
            [list vvp -n $image {*}$plusargs]] status output seconds
        set cpu [expr {$cpu + $seconds}]
        puts [string trimright $output]
        if {$status} {
            error "$bench: vvp exited with status $status"
        }
        set result [summary $bench $output $with_unknown]
        incr failures [dict get $result failures]
        incr unknown [dict get $result unknown]
    }

    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
    puts [format "Total CPU time (seconds) = %.2f" $cpu]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {logic::main $argv} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
