#!/usr/bin/env tclsh

namespace eval blocker_tran {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable config blocker/easel_octet.toml
    variable corners {tt ss_hot ss_cold ff_cold}
    variable codes {0 {H3 = 1} 1 {H3 = 5} 2 deep}   ;# sel of benches/receiver.inc, name
    variable start_dbm {0 -19 1 -13 2 -11}   ;# first level of each search
    variable default_start_dbm -16
    variable reference_dbm -40
    variable step_db 2
    variable levels_limit 5                  ;# levels of one search, reference aside
    variable parallel 3                      ;# simulations at a time
    variable level_tolerance_db 0.1          ;# blocker read from the source against the level asked
    variable data model/blocker_transistors.txt
    variable runs_folder build/signoff/blocker_tran
}

source [file join [file dirname [info script]] blocker.tcl]

# ONE RUN

proc blocker_tran::folder {corner sel level} {
    variable root
    variable runs_folder
    return [file join $root $runs_folder [format "%s_sel%s_%+.1f" $corner $sel $level]]
}

proc blocker_tran::command {corner sel level} {
    variable config
    return [list signoff sim $config rx_blocker --corner $corner --at sel=$sel \
        --at blocker_dbm=[format %.1f $level] --out [folder $corner $sel $level]]
}

# Figures of a finished run from its table: gains of the four outputs, the
# blocker read from the source and the swings
proc blocker_tran::result {corner sel level output} {
    variable level_tolerance_db
    if {![regexp -line {^rx_blocker [^:]*: .*wanted_db=} $output]} {
        error "signoff printed no result:\n[join [lrange [split $output \n] end-10 end] \n]"
    }
    set tables [glob -nocomplain [file join [folder $corner $sel $level] spec rx_blocker * rx_blocker.dat]]
    if {[llength $tables] != 1} {
        error "[llength $tables] tables of rx_blocker in [folder $corner $sel $level]"
    }
    set table [baseband::read_table [lindex $tables 0]]
    set read [blocker::level_dbm $table]
    if {abs($read - $level) > $level_tolerance_db} {
        error [format "the source carries %.2f dBm, not %.1f dBm" $read $level]
    }
    return [dict create gains [blocker::gains_db $table] read $read swings [blocker::swings $table]]
}

# SEARCH

# One chain of runs a corner and code: the reference, then the levels of
# the search one after the other. At most parallel chains run at once.
proc blocker_tran::search {chains} {
    variable running 0
    variable waiting {}
    variable state
    variable reference_dbm
    foreach chain $chains {
        dict set state $chain level $reference_dbm
        dict set state $chain points {}
        dict set state $chain runs {}
        lappend waiting $chain
    }
    pump
    if {$running} {
        vwait ::blocker_tran::finished
    }
    return $state
}

proc blocker_tran::pump {} {
    variable codes
    variable parallel
    variable running
    variable waiting
    variable state
    while {$running < $parallel && [llength $waiting]} {
        set waiting [lassign $waiting chain]
        lassign $chain corner sel
        set level [dict get $state $chain level]
        file delete -force [folder $corner $sel $level]
        set channel [open |[list {*}[command $corner $sel $level] 2>@1] r]
        fconfigure $channel -blocking 0
        dict set state $chain output {}
        fileevent $channel readable [list ::blocker_tran::read_run $chain $channel]
        incr running
        puts [format "%s %s: %.1f dBm started" $corner [dict get $codes $sel] $level]
    }
    if {!$running && ![llength $waiting]} {
        set ::blocker_tran::finished 1
    }
}

proc blocker_tran::read_run {chain channel} {
    variable state
    variable running
    dict set state $chain output [dict get $state $chain output][read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    incr running -1
    if {[catch {advance $chain $status $message} error]} {
        dict set state $chain error $error
        puts stderr "blocker_tran: [lindex $chain 0] sel [lindex $chain 1]: $error"
    }
    pump
}

# Records a finished run and queues the next level of its chain
proc blocker_tran::advance {chain status message} {
    variable state
    variable waiting
    variable start_dbm
    variable default_start_dbm
    variable step_db
    variable levels_limit
    variable codes
    lassign $chain corner sel
    set level [dict get $state $chain level]
    set output [dict get $state $chain output]
    if {$status} {
        error "signoff failed at [format %.1f $level] dBm: $message\n[join [lrange [split $output \n] end-10 end] \n]"
    }
    set run [result $corner $sel $level $output]
    set gains [dict get $run gains]
    if {![dict exists $state $chain reference]} {
        dict set state $chain reference $gains
        set drop 0.0
    } else {
        set drop [blocker::drop_db [dict get $state $chain reference] $gains]
        dict set state $chain points [linsert [dict get $state $chain points] end [list $level $drop]]
    }
    dict set state $chain runs [linsert [dict get $state $chain runs] end \
        [list $level [dict get $run read] [baseband::smallest $gains] $drop {*}[dict values [dict get $run swings]]]]
    puts [format "%s %s: %.1f dBm, wanted gain %.3f dB, drop %.3f dB, output blocker %.3f V" $corner \
        [dict get $codes $sel] $level [baseband::smallest $gains] $drop [dict get $run swings output_v]]

    set first [expr {[dict exists $start_dbm $sel] ? [dict get $start_dbm $sel] : $default_start_dbm}]
    set next [blocker::next_dbm [dict get $state $chain points] $first $step_db $levels_limit]
    if {$next eq {}} {
        dict set state $chain point [blocker::point_dbm [dict get $state $chain points]]
        puts [format "%s %s: 1 dB point %.2f dBm" $corner [dict get $codes $sel] [dict get $state $chain point]]
    } else {
        dict set state $chain level $next
        lappend waiting $chain
    }
}

# DATA FILE

proc blocker_tran::write {path state} {
    variable root
    variable config
    set commit [exec git -C $root describe --always --dirty --abbrev=7]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set lines [list \
        "# Generated by tools/blocker_tran.tcl (make blocker-tran). Do not edit: rerun the target." \
        "# Commit $commit, $date. Each run: signoff sim $config rx_blocker --corner CORNER --at sel=SEL --at blocker_dbm=LEVEL" \
        "# run CORNER SEL LEVEL_DBM READ_DBM WANTED_DB DROP_DB OUTPUT_V INPUT_V RF_V OUTPUT_PEAK_V OUTPUT_LOWEST_V" \
        "# point CORNER SEL DBM"]
    dict for {chain values} $state {
        lassign $chain corner sel
        foreach run [dict get $values runs] {
            lassign $run level read wanted drop output input rf peak lowest
            lappend lines [format "run %s %s %.1f %.3f %.4f %.4f %.4f %.4f %.4f %.4f %.4f" \
                $corner $sel $level $read $wanted $drop $output $input $rf $peak $lowest]
        }
        if {[dict exists $values point]} {
            lappend lines [format "point %s %s %.2f" $corner $sel [dict get $values point]]
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Runs and 1 dB points of the data file, as {runs points source}: runs a
# list of {corner sel level read wanted drop output input rf peak lowest},
# points a dict of corner,sel to the 1 dB point, source the commit and date
proc blocker_tran::read_data {path} {
    if {![file readable $path]} {
        error "no transistor blocker data at $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set runs {}
    set points [dict create]
    set source {}
    set row 0
    foreach line $lines {
        incr row
        if {[regexp {^# Commit (\S+), (\S+)\.} $line -> commit date]} {
            set source [list $commit $date]
        }
        if {[string match "#*" $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            run {
                if {[llength $words] != 12} {
                    error "$path line $row: a run needs 11 values"
                }
                foreach value [lrange $words 3 end] {
                    blocker::number $value "$path line $row"
                }
                lappend runs [lrange $words 1 end]
            }
            point {
                if {[llength $words] != 4} {
                    error "$path line $row: a point needs 3 values"
                }
                dict set points [lindex $words 1],[lindex $words 2] [blocker::number [lindex $words 3] "$path line $row"]
            }
            default {
                error "$path line $row: '$line' is neither a run nor a point"
            }
        }
    }
    if {![dict size $points]} {
        error "$path holds no 1 dB point"
    }
    if {$source eq {}} {
        error "$path does not name its commit"
    }
    return [list $runs $points $source]
}

# COMMAND LINE

proc blocker_tran::main {arguments} {
    variable root
    variable corners
    variable codes
    variable data
    if {[llength $arguments]} {
        set corners $arguments
    }
    set chains {}
    foreach corner $corners {
        foreach {sel name} $codes {
            lappend chains [list $corner $sel]
        }
    }
    set state [search $chains]
    write [file join $root $data] $state
    set failed 0
    dict for {chain values} $state {
        lassign $chain corner sel
        if {[dict exists $values point]} {
            puts [format "%s %s: 1 dB compression at %.2f dBm" $corner [dict get $codes $sel] [dict get $values point]]
        } else {
            puts [format "%s %s: no 1 dB point" $corner [dict get $codes $sel]]
            incr failed
        }
    }
    if {$failed} {
        error "$failed of [llength $chains] searches failed"
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {![file exists [file join $blocker_tran::root build layout mixer_core.spice]]} {
        puts stderr "blocker_tran: no extracted mixer core in build/layout; run make layout first"
        exit 1
    }
    if {[catch {blocker_tran::main $argv} message]} {
        puts stderr "blocker_tran: $message"
        exit 1
    }
}
