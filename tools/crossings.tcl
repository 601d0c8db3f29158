#!/usr/bin/env tclsh

namespace eval crossings {
    # Figures reported for each short bench
    variable figures {
        lo_phase   {skew_ps duty_pct overlap_ps pulse_ps}
        lo_startup {pulses even_cleared_ps}
        mixer_ron  {rsw_ohm crf_pf}
        amp_gain   {a_h3_1 a_h3_5 lag_h3_1_deg lag_h3_5_deg load_ratio idd_ma pole_mhz}
        amp_loop   {pm_dm_deg pm_cm_deg}
        amp_noise  {vn_nv}
        bb_startup {cm_error_mv}
        csb_ac     {h3_ratio h3_magnitude sign_im_yb1 yb1_re_ms yb1_im_ms}
    }
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc crossings::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Corners of the crossing configuration itself, in file order
proc crossings::corners {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set corners {}
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        regexp {^[^\[]*} $block block
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} {
            error "$path: a corner without a name"
        }
        lappend corners $name
    }
    if {![llength $corners]} {
        error "$path defines no corner"
    }
    return $corners
}

# Key and value pairs of every [[kind]] table in a TOML text, in file order.
# Strings lose their quotes, other values stay as written.
proc crossings::blocks {text kind} {
    set result {}
    set inside 0
    set open {}
    foreach line [split $text \n] {
        set line [string trim $line]

        # an array that spans lines is read as one line
        if {$open ne {}} {
            append open " " $line
            if {[string index $line 0] ne "\]"} {
                continue
            }
            set line $open
            set open {}
        } elseif {[regexp {^\w+\s*=\s*\[$} $line]} {
            set open $line
            continue
        }
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend result $fields
            }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set fields {}
            continue
        }
        if {!$inside || $line eq {} || [string match #* $line]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            error "unreadable line '$line' in a $kind table"
        }
        regexp {^"(.*)"$} $value -> value
        dict set fields $key $value
    }
    if {$open ne {}} {
        error "an array that is never closed: '[string range $open 0 40]'"
    }
    if {$inside} {
        lappend result $fields
    }
    return $result
}

# Rows that carry their own condition (at), each with the conditions it is
# judged at as a list of {process res vdd temp}: the row's corners with its
# own supply and temperature in place of theirs
proc crossings::own_conditions {text} {
    set corners {}
    foreach corner [blocks $text corner] {
        dict set corners [dict get $corner name] $corner
    }
    set result {}
    foreach row [blocks $text spec] {
        if {![dict exists $row at]} {
            continue
        }
        set name [dict get $row name]
        set at {}
        foreach pair [split [string trim [dict get $row at] "{} "] ,] {
            if {![regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $pair -> key value]} {
                error "row $name: unreadable condition '[string trim $pair]'"
            }
            dict set at $key $value
        }
        if {[dict exists $row corners]} {
            set names [regexp -all -inline {[^\s",\[\]]+} [dict get $row corners]]
        } else {
            set names [dict keys $corners]
        }
        set conditions {}
        foreach corner $names {
            if {![dict exists $corners $corner]} {
                error "row $name: no corner $corner"
            }
            set condition {}
            foreach key {process res vdd temp} {
                if {[dict exists $at $key]} {
                    dict set condition $key [dict get $at $key]
                } elseif {[dict exists $corners $corner $key]} {
                    dict set condition $key [dict get $corners $corner $key]
                } else {
                    dict set condition $key typical
                }
            }
            lappend conditions $condition
        }
        dict set result $name $conditions
    }
    return $result
}

# Whether a crossing, given as a corner table, sits at one of the conditions
proc crossings::matches {conditions crossing} {
    foreach condition $conditions {
        set same 1
        foreach key {process res vdd temp} {
            set want [dict get $condition $key]
            set have [expr {[dict exists $crossing $key] ? [dict get $crossing $key] : "typical"}]
            if {[string is double -strict $want] && [string is double -strict $have]} {
                set same [expr {$same && $want == $have}]
            } else {
                set same [expr {$same && $want eq $have}]
            }
        }
        if {$same} {
            return 1
        }
    }
    return 0
}

# Row verdicts from the output of one signoff sim run. The summary line must
# list figures, so a run voided by an ngspice error fails here. Its last
# entries can be cut short ("and 2 more"), so the figures themselves are read
# from the logs.
proc crossings::parse_run {bench corner output} {
    variable number
    set summary 0
    set rows {}
    foreach line [split $output \n] {
        if {[regexp "^$bench $corner: (.*)$" $line -> list]} {
            regsub { and [0-9]+ more$} $list {} list
            foreach item [split $list ,] {
                if {![regexp "^\\s*\\w+=${number}(\\.\\.${number})?(\\(sigma \[^)\]*\\))?\\s*\$" $item]} {
                    error "$bench at $corner: unreadable figure '[string trim $item]'"
                }
                incr summary
            }
        } elseif {[regexp {^row (\w+), (.*)$} $line -> row verdict]} {
            dict set rows $row $verdict
        }
    }
    if {!$summary} {
        error "$bench at $corner printed no figures"
    }
    return $rows
}

# Every value printed as "name = number" in the given logs, by name
proc crossings::log_values {paths} {
    variable number
    set values {}
    foreach path $paths {
        set handle [open $path r]
        set text [read $handle]
        close $handle
        foreach {-> name value} [regexp -all -inline -line "^\\s*(\\w+)\\s*=\\s*($number)\\s*\$" $text] {
            dict lappend values $name $value
        }
    }
    return $values
}

# One table entry: the value, or the span lowest..highest when a bench
# prints a figure more than once
proc crossings::span {values} {
    if {![llength $values]} {
        error "no values"
    }
    set sorted [lsort -real $values]
    set low [lindex $sorted 0]
    set high [lindex $sorted end]
    if {$low == $high} {
        return [format %.4g $low]
    }
    return [format %.4g..%.4g $low $high]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    cd $root

    set config crossings/easel_octet.toml
    set report doc/crossings.md
    set benches [dict keys $crossings::figures]
    set long {bb_startup lo_startup}
    set parallel 3

    # RUNS

    set corners [crossings::corners $config]
    # Long benches first, so that the short ones fill in at the end
    set order $long
    foreach bench $benches {
        if {$bench ni $long} {
            lappend order $bench
        }
    }
    set queue {}
    foreach bench $order {
        foreach corner $corners {
            lappend queue [list $bench $corner]
        }
    }
    set running 0
    set results [dict create]
    set failures {}

    proc start_next {} {
        global queue running config
        if {![llength $queue]} {
            return
        }
        set queue [lassign $queue job]
        lassign $job bench corner
        set out [file join build signoff crossings $bench.$corner]
        file mkdir [file dirname $out]
        set pipe [open [list |signoff sim $config $bench --corner $corner --samples 0 --out $out 2>@1] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list collect $pipe $bench $corner $out]
        set ::output($pipe) {}
        incr running
        puts "start $bench at $corner"
    }

    proc collect {pipe bench corner out} {
        global running results failures
        append ::output($pipe) [read $pipe]
        if {![eof $pipe]} {
            return
        }
        fconfigure $pipe -blocking 1
        catch {close $pipe}
        set text $::output($pipe)
        unset ::output($pipe)
        set handle [open $out.log w]
        puts -nonewline $handle $text
        close $handle

        set logs [glob -nocomplain -directory [file join $out spec $bench $corner] run.log post.log]
        if {[catch {
            set rows [crossings::parse_run $bench $corner $text]
            set values [crossings::log_values $logs]
            set figures {}
            foreach name [dict get $crossings::figures $bench] {
                if {![dict exists $values $name]} {
                    error "$bench at $corner: no $name in its logs"
                }
                dict set figures $name [crossings::span [dict get $values $name]]
            }
        } message]} {
            lappend failures $message
            puts stderr "$message\n$text"
        } else {
            dict set results $bench $corner [dict create figures $figures rows $rows]
            puts "done $bench at $corner"
        }
        incr running -1
        start_next
        if {!$running} {
            set ::finished 1
        }
    }

    for {set i 0} {$i < $parallel} {incr i} {
        start_next
    }
    vwait finished

    # REPORT

    set commit [exec git describe --always --dirty --abbrev=7]
    set lines [list \
        "Generated by tools/crossings.tcl (make crossings). Do not edit: rerun the script." \
        "" \
        "# Crossings" \
        "" \
        "Each short bench ran once at each crossing of $config, at commit $commit, as" \
        "`signoff sim $config BENCH --corner CROSSING --samples 0 --out DIR`, with the drawn blocks (mixer core, amplifier and network phase) as their extracted netlists and every other block as its schematic netlist, the LO path with estimated wire loads." \
        "A figure that a bench prints more than once (one line per case, mode or edge) is given as lowest..highest." \
        ""]

    lappend lines "| Crossing | Process | Supply | Temperature | Resistors and capacitors |" "|---|---|---|---|---|"
    set handle [open $config r]
    set text [read $handle]
    close $handle
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        regexp {^[^\[]*} $block block
        set fields {}
        foreach key {name process vdd temp res} {
            if {![regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $block -> value]} {
                set value ?
            }
            lappend fields $value
        }
        lassign $fields name process vdd temp res
        lappend lines "| $name | $process | $vdd V | $temp C | $res |"
    }
    lappend lines ""

    set header "| Figure |"
    set rule "|---|"
    foreach corner $corners {
        append header " $corner |"
        append rule "---|"
    }
    lappend lines $header $rule
    foreach bench $benches {
        foreach name [dict get $crossings::figures $bench] {
            set row "| $bench.$name |"
            foreach corner $corners {
                if {[dict exists $results $bench $corner]} {
                    append row " [dict get $results $bench $corner figures $name] |"
                } else {
                    append row " failed |"
                }
            }
            lappend lines $row
        }
    }

    # A row with its own condition is judged there at every crossing, so it
    # is reported once, at the crossing that matches its condition.
    set own [crossings::own_conditions [join [list \
        [crossings::read_text signoff/easel_octet.limits.toml] [crossings::read_text signoff/easel_octet.toml]] \n]]
    set crossing_tables {}
    foreach crossing [crossings::blocks [crossings::read_text $config] corner] {
        dict set crossing_tables [dict get $crossing name] $crossing
    }
    lappend lines "" "## Rows" ""
    dict for {row conditions} $own {
        set where {}
        foreach corner $corners {
            if {[crossings::matches $conditions [dict get $crossing_tables $corner]]} {
                lappend where $corner
            }
        }
        if {[llength $where]} {
            lappend lines "Row $row has a condition of its own and is reported at [join $where {, }] alone."
        } else {
            lappend lines "Row $row has a condition of its own that no crossing matches, so it is not reported here."
        }
    }
    lappend lines "" "| Crossing | Bench | Row | Verdict |" "|---|---|---|---|"
    foreach corner $corners {
        foreach bench $benches {
            if {![dict exists $results $bench $corner]} {
                continue
            }
            dict for {row verdict} [dict get $results $bench $corner rows] {
                if {[dict exists $own $row] && ![crossings::matches [dict get $own $row] [dict get $crossing_tables $corner]]} {
                    continue
                }
                lappend lines "| $corner | $bench | $row | $verdict |"
            }
        }
    }
    if {[llength $failures]} {
        lappend lines "" "## Runs that failed" ""
        foreach failure $failures {
            lappend lines "- $failure"
        }
    }

    set handle [open $report w]
    puts $handle [join $lines \n]
    close $handle
    puts "wrote $report"
    if {[llength $failures]} {
        puts stderr "crossings: [llength $failures] runs failed"
        exit 1
    }
}
