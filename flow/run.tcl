#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools flow.tcl]
source [file join $root tools runtime.tcl]

if {[info exists env(FLOW_HOME)] && $env(FLOW_HOME) ne ""} {
    set flow_home $env(FLOW_HOME)
} else {
    set flow_home /opt/orfs/flow
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
set results [file join $work results]
set logs [file join $work logs]
set reports [file join $work reports]
set objects [file join $work objects]
set cpu 0.0

# Runs a command under /usr/bin/time with its output in a log, and adds its
# CPU time to the total.
proc timed {name log args} {
    lassign [runtime::timed $log [file join $::work $name.time] $args] status output seconds
    set ::cpu [expr {$::cpu + $seconds}]
    if {$status} {
        puts stderr [join [lrange [split [string trimright $output] \n] end-29 end] \n]
        error "$name failed: exit status $status"
    }
}

proc run {} {
    global root flow_home work results logs reports objects

    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set corners [dict create \
        slow [file join $liberty sky130_fd_sc_hd__ss_100C_1v60.lib] \
        fast [file join $liberty sky130_fd_sc_hd__ff_n40C_1v95.lib]]

    # FRESH RUN
    foreach folder [list $results $logs $reports $objects] {
        file delete -force $folder
    }
    file mkdir $work

    # Make runs in the work folder, because some steps write to the folder
    # they start in.
    cd $work
    timed flow [file join $work flow.log] make -f [file join $flow_home Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] FLOW_HOME=$flow_home \
        WORK_HOME=$work RESULTS_DIR=$results LOG_DIR=$logs REPORTS_DIR=$reports \
        OBJECTS_DIR=$objects
    cd $root

    foreach name {6_final.odb 6_final.spef 6_final.gds} {
        if {![file isfile [file join $results $name]]} {
            error "the flow left no $name"
        }
    }

    # SIGN-OFF TIMING
    set slacks {}
    dict for {corner lib} $corners {
        set ::env(FLOW_CORNER) $corner
        set ::env(FLOW_LIBERTY) $lib
        set ::env(FLOW_DATABASE) [file join $results 6_final.odb]
        set ::env(FLOW_SDC) [file join $root flow constraint.sdc]
        set ::env(FLOW_SPEF) [file join $results 6_final.spef]
        set log [file join $work sta_$corner.log]
        timed sta_$corner $log openroad -no_init -no_splash -exit -threads 1 \
            [file join $root flow sta.tcl]
        dict set slacks $corner [flow::corner_slacks $log $corner]
    }

    set drc [flow::drc_count [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.log]]
    set antennas [flow::antenna_count [file join $reports drt_antennas.log] [file join $logs 5_2_route.log]]
    set size [flow::design_size [file join $logs 6_report.log]]

    dict for {corner values} $slacks {
        puts [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" \
            $corner [dict get $values setup] [dict get $values hold]]
    }
    puts [format "%d cells, %s um2, %s %% utilisation, %d routing and %d antenna violations" \
        [dict get $size cells] [dict get $size area_um2] [dict get $size utilisation_pct] \
        $drc $antennas]
    puts [format "setup_slack_ns = %.4f" [flow::worst $slacks setup]]
    puts [format "hold_slack_ns = %.4f" [flow::worst $slacks hold]]
    puts "violations = [expr {$drc + $antennas}]"
}

set status [catch run message]
if {$status} {
    puts stderr "flow: $message"
}
puts [format "Total CPU time (seconds) = %.2f" $cpu]
exit [expr {$status ? 1 : 0}]
