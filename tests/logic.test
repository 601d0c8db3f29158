package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set tool [file join $here .. tools logic.tcl]
source $tool

set scratch [file join $here .. build tests logic_cases]
file mkdir $scratch

proc case_text {name} {
    set handle [open [file join $::here cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# Runs the tool and returns {exit_status output}
proc run_tool {args} {
    set status [catch {exec tclsh $::tool -dir $::scratch {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [list [lindex $code 2] $output]
        }
        return [list -1 $output]
    }
    return [list 0 $output]
}

# CODE TABLE

test codes-known {the codes are read by name from the .param lines} -body {
    logic::codes ".param a_h3_1 = 26.867\n.param code_h3_1 = 14342\n.param code_h3_5 = 14709\n.param code_deep = 14842\n.param gload_h3_1 = 2.0783e-04"
} -result {code_h3_1 14342 code_h3_5 14709 code_deep 14842}

test codes-order {a table listing H3 = 5 first gives the same codes} -body {
    logic::codes ".param code_deep = 14842\n.param code_h3_5 = 14709\n.param code_h3_1 = 14342"
} -result {code_h3_1 14342 code_h3_5 14709 code_deep 14842}

test codes-leading-zero {a code with a leading zero is decimal} -body {
    logic::codes ".param code_h3_1 = 0900\n.param code_h3_5 = 14709\n.param code_deep = 14842"
} -result {code_h3_1 900 code_h3_5 14709 code_deep 14842}

test codes-missing {a table without the H3 = 5 code fails} -body {
    logic::codes ".param code_h3_1 = 14342\n.param gload_h3_5 = 7.9971e-04"
} -returnCodes error -result {the code table has no code_h3_5}

test codes-missing-deep {a table without the deep code fails} -body {
    logic::codes ".param code_h3_1 = 14342\n.param code_h3_5 = 14709"
} -returnCodes error -result {the code table has no code_deep}

test codes-garbled {a code in floating point fails} -body {
    logic::codes ".param code_h3_1 = 14.3e3\n.param code_h3_5 = 14709"
} -returnCodes error -result {code_h3_1 '14.3e3' is not a 15-bit code}

test codes-wide {a code of 16 bits fails} -body {
    logic::codes ".param code_h3_1 = 14342\n.param code_h3_5 = 32768"
} -returnCodes error -result {code_h3_5 '32768' is not a 15-bit code}

test codes-twice {a code set twice fails} -body {
    logic::codes ".param code_h3_1 = 14342\n.param code_h3_1 = 14709\n.param code_h3_5 = 14709"
} -returnCodes error -result {the code table sets code_h3_1 more than once}

# BENCH OUTPUT

test summary-pass {a passing run of the bench} -body {
    logic::summary csb_ctrl_tb [case_text logic_bench_pass.txt] 0
} -result {checks 44 failures 0 unknown 0}

test summary-fail {a run with two failed checks} -body {
    logic::summary csb_ctrl_tb [case_text logic_bench_fail.txt] 0
} -result {checks 44 failures 2 unknown 0}

test summary-reset {a reset run with three unknown pins} -body {
    logic::summary csb_ctrl_reset_tb [case_text logic_reset_unknown.txt] 1
} -result {checks 11 failures 1 unknown 3}

test summary-other-bench {the summary of another bench is not taken} -body {
    logic::summary csb_ctrl_reset_tb [case_text logic_bench_pass.txt] 1
} -returnCodes error -result {csb_ctrl_reset_tb printed no summary line}

test summary-cut {a run cut off before its summary fails} -body {
    set text [case_text logic_bench_pass.txt]
    logic::summary csb_ctrl_tb [string range $text 0 [string first "csb_ctrl_tb:" $text]-1] 0
} -returnCodes error -result {csb_ctrl_tb printed no summary line}

test summary-garbled {a garbled failure count fails} -body {
    logic::summary csb_ctrl_tb "pass: one\ncsb_ctrl_tb: 44 checks, O failures" 0
} -returnCodes error -result {csb_ctrl_tb printed no summary line}

test summary-mismatch {a FAIL line under a summary of no failures fails} -body {
    logic::summary csb_ctrl_tb "FAIL: write H3 = 5\ncsb_ctrl_tb: 44 checks, 0 failures" 0
} -returnCodes error -result {csb_ctrl_tb counts 0 failures but lists 1}

test summary-twice {two summary lines fail} -body {
    logic::summary csb_ctrl_tb "csb_ctrl_tb: 44 checks, 0 failures\ncsb_ctrl_tb: 44 checks, 0 failures" 0
} -returnCodes error -result {csb_ctrl_tb printed more than one summary line}

test summary-no-unknown {a reset run without its count of unknown outputs fails} -body {
    logic::summary csb_ctrl_reset_tb "csb_ctrl_reset_tb: 11 checks, 0 failures" 1
} -returnCodes error -result {csb_ctrl_reset_tb printed no count of unknown outputs}

test summary-no-checks {a run of no checks fails} -body {
    logic::summary csb_ctrl_tb "csb_ctrl_tb: 0 checks, 0 failures" 0
} -returnCodes error -result {csb_ctrl_tb ran no checks}

# COMMAND LINE

test cli-missing-model {a missing model file fails without figures} -body {
    lassign [run_tool -model [file join $here cases no_such_model.sv]] status output
    list $status [string match "*missing file*no_such_model.sv*" $output] [string match "*failures =*" $output]
} -result {1 1 0}

test cli-missing-codes {a missing code table fails} -body {
    lassign [run_tool -codes [file join $here cases no_such_codes.spice]] status output
    list $status [string match "*missing file*" $output] [string match "*failures =*" $output]
} -result {1 1 0}

test cli-compile-error {a model that does not compile fails without figures} -body {
    lassign [run_tool -model [file join $here cases logic_model_broken.sv]] status output
    list $status [string match "*csb_ctrl_tb does not compile*" $output] [string match "*failures =*" $output]
} -result {1 1 0}

test cli-unknown {an unknown option fails} -body {
    run_tool -corner tt
} -match glob -result {1 *unknown option -corner*}

file delete -force $scratch
cleanupTests
