package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools flow.tcl]

set scratch [file join $here .. build tests flow_cases]
file mkdir $scratch

proc case {name} {
    return [file join $::here cases $name]
}

proc write_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# STA LOGS

test slack-slow {setup and hold slack of the slow corner} -body {
    flow::corner_slacks [case flow_sta_slow.log] slow
} -result {setup 8.8047 hold 0.7448}

test slack-fast {setup and hold slack of the fast corner} -body {
    flow::corner_slacks [case flow_sta_fast.log] fast
} -result {setup 10.6053 hold 0.0945}

test slack-negative {a failing slack keeps its sign} -body {
    flow::corner_slacks [write_file negative.log \
        "worst_slack slow setup -1.2500\nworst_slack slow hold 0.0300\n"] slow
} -result {setup -1.2500 hold 0.0300}

test slack-other-corner {a log of the other corner fails} -body {
    flow::corner_slacks [case flow_sta_slow.log] fast
} -returnCodes error -match glob -result {*0 setup slacks at the fast corner*}

test slack-missing-hold {a log without its hold line fails} -body {
    flow::corner_slacks [write_file no_hold.log "worst_slack slow setup 8.8047\n"] slow
} -returnCodes error -match glob -result {*0 hold slacks*}

test slack-twice {a log with two setup lines fails} -body {
    flow::corner_slacks [write_file twice.log \
        "worst_slack slow setup 8.8\nworst_slack slow setup 7.1\nworst_slack slow hold 0.7\n"] slow
} -returnCodes error -match glob -result {*2 setup slacks*}

test slack-garbled {a slack that is not a number fails} -body {
    flow::corner_slacks [write_file garbled.log \
        "worst_slack slow setup 8.8x47\nworst_slack slow hold 0.7448\n"] slow
} -returnCodes error -match glob -result {*setup slack at the slow corner is not a number*}

test slack-unconstrained {the slack of a design with no timed path fails} -body {
    flow::corner_slacks [write_file unconstrained.log \
        "worst_slack slow setup 1000000000000000019884624838656.0000\nworst_slack slow hold 0.7\n"] slow
} -returnCodes error -match glob -result {*is not a number*}

test slack-no-log {a missing log fails} -body {
    flow::corner_slacks [file join $scratch absent.log] slow
} -returnCodes error -match glob -result {no report at*}

# WORST OVER CORNERS

test worst-slow-first {setup from the slow corner, hold from the fast one} -body {
    set slacks {slow {setup 8.8047 hold 0.7448} fast {setup 10.6053 hold 0.0945}}
    list [flow::worst $slacks setup] [flow::worst $slacks hold]
} -result {8.8047 0.0945}

test worst-fast-first {the same slacks listed the other way round} -body {
    set slacks {fast {setup 10.6053 hold 0.0945} slow {setup 8.8047 hold 0.7448}}
    list [flow::worst $slacks setup] [flow::worst $slacks hold]
} -result {8.8047 0.0945}

test worst-negative {a negative slack wins over a smaller positive one} -body {
    list [flow::worst {slow {setup 0.05 hold 0.1} fast {setup -0.2 hold 0.3}} setup] \
        [flow::worst {slow {setup -0.2 hold 0.1} fast {setup 0.05 hold 0.3}} setup]
} -result {-0.2 -0.2}

test worst-none {no corner timed fails} -body {
    flow::worst {} setup
} -returnCodes error -result {no corner was timed}

# ROUTING VIOLATIONS

test drc-clean {an empty report after a route that ends at zero} -body {
    flow::drc_count [case flow_route_clean_drc.rpt] [case flow_route_clean.log]
} -result 0

test drc-left {21 violations left after the router's second iteration} -body {
    flow::drc_count [case flow_route_violations_drc.rpt] [case flow_route_violations.log]
} -result 21

test drc-mismatch {an empty report after a route that left violations fails} -body {
    flow::drc_count [case flow_route_clean_drc.rpt] [case flow_route_violations.log]
} -returnCodes error -match glob -result {*lists 0 violations*counts 21}

test drc-missing-report {a missing report fails} -body {
    flow::drc_count [file join $scratch absent.rpt] [case flow_route_clean.log]
} -returnCodes error -match glob -result {no report at*}

test drc-unfinished {a route log that stops before the end fails} -body {
    flow::drc_count [case flow_route_clean_drc.rpt] [write_file unfinished.log \
        "\[INFO DRT-0195\] Start 0th optimization iteration.\n\[INFO DRT-0199\]   Number of violations = 0.\n"]
} -returnCodes error -match glob -result {*does not show the detailed route complete}

test drc-garbled {a garbled count fails} -body {
    flow::drc_count [case flow_route_clean_drc.rpt] [write_file garbled_route.log \
        "\[INFO DRT-0199\]   Number of violations = O.\n\[INFO DRT-0198\] Complete detail routing.\n"]
} -returnCodes error -match glob -result {*is not a count*}

# ANTENNA VIOLATIONS

set antenna_report "Net _040_\n  _112_/A (sky130_fd_sc_hd__nand2_1)\n    met1  PAR: 421.00* Ratio: 400.00\n  _113_/B (sky130_fd_sc_hd__nor2_1)\n    met1  PAR: 421.00* Ratio: 400.00\n"

test antenna-clean {no antenna violation after the route} -body {
    flow::antenna_count [case flow_route_clean_drc.rpt] [case flow_route_clean.log]
} -result 0

test antenna-last-check {the check that writes the report counts, not the one before repair} -body {
    flow::antenna_count [write_file antenna.rpt $antenna_report] [write_file antenna.log \
        "\[INFO ANT-0002\] Found 3 net violations.\n\[INFO ANT-0001\] Found 5 pin violations.\n\[INFO ANT-0002\] Found 1 net violations.\n\[INFO ANT-0001\] Found 2 pin violations.\n"]
} -result 1

test antenna-empty-report {a count without a listed net fails} -body {
    flow::antenna_count [case flow_route_clean_drc.rpt] [write_file antenna_only_log.log \
        "\[INFO ANT-0002\] Found 1 net violations.\n\[INFO ANT-0001\] Found 2 pin violations.\n"]
} -returnCodes error -match glob -result {*counts 1 antenna nets*}

test antenna-no-check {a route log without an antenna check fails} -body {
    flow::antenna_count [case flow_route_clean_drc.rpt] [write_file no_antenna.log \
        "\[INFO DRT-0198\] Complete detail routing.\n"]
} -returnCodes error -match glob -result {*gives no antenna check}

test antenna-missing-report {a missing antenna report fails} -body {
    flow::antenna_count [file join $scratch absent_antenna.log] [case flow_route_clean.log]
} -returnCodes error -match glob -result {no report at*}

# SUMMARY

test size-known {cells without fill and tap cells, design area and utilisation} -body {
    flow::design_size [case flow_report.log]
} -result {cells 145 area_um2 1973 utilisation_pct 38}

test size-no-area {a report without the design area fails} -body {
    flow::design_size [write_file no_area.log "Cell type report:   Count  Area\n  Total   716    5139.93\n"]
} -returnCodes error -match glob -result {*gives no design area}

# DRIVER

test driver-flow-fails {a flow that can't run makes the driver fail after its CPU time} -body {
    set env_backup [array get ::env]
    set ::env(FLOW_HOME) [file join $scratch no_flow]
    set ::env(SIGNOFF_DIR) [file join $scratch driver]
    set status [catch {exec tclsh [file join $here .. flow run.tcl] 2>@1} output options]
    array unset ::env
    array set ::env $env_backup
    set lines [split [string trim $output] \n]
    list $status [lindex [dict get $options -errorcode] 0] [lindex $lines end-1] [lindex $lines end]
} -match glob -result {1 CHILDSTATUS {Total CPU time (seconds) = *} {child process exited abnormally}}

cleanupTests
