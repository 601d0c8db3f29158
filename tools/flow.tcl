namespace eval flow {}

proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "no report at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc flow::number {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e6} {
        error "$what is not a number: '$value'"
    }
    return $value
}

proc flow::count {value what} {
    if {![string is entier -strict $value] || $value < 0} {
        error "$what is not a count: '$value'"
    }
    return $value
}

# STA LOGS

# Each log of flow/sta.tcl holds one line for each check, for example
# "worst_slack slow setup 8.9290". Returns a dict of setup and hold slack in ns.
proc flow::corner_slacks {path corner} {
    set text [read_text $path]
    set slacks {}
    foreach check {setup hold} {
        set found [regexp -all -inline -line "^worst_slack\\s+$corner\\s+$check\\s+(.*)\$" $text]
        if {[llength $found] != 2} {
            error "$path gives [expr {[llength $found] / 2}] $check slacks at the $corner corner, not one"
        }
        dict set slacks $check [number [string trim [lindex $found 1]] "$check slack at the $corner corner"]
    }
    return $slacks
}

# Smallest slack of one check over a dict of corner to slacks
proc flow::worst {slacks check} {
    if {![dict size $slacks]} {
        error "no corner was timed"
    }
    set worst {}
    dict for {corner values} $slacks {
        set value [dict get $values $check]
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# ROUTING AND ANTENNA REPORTS

# The detailed router's own report lists one "violation type:" record for
# each violation and is empty when none is left, so its count is checked
# against the last iteration's total in the route log.
proc flow::drc_count {report log} {
    set records [regexp -all -line {^\s*violation type:} [read_text $report]]
    set text [read_text $log]
    if {![regexp -line {DRT-0198\]\s+Complete detail routing} $text]} {
        error "$log does not show the detailed route complete"
    }
    set totals [regexp -all -inline -line {DRT-0199\]\s+Number of violations = (\S+?)\.?$} $text]
    if {![llength $totals]} {
        error "$log gives no violation count"
    }
    set last [count [lindex $totals end] "the routed violation count"]
    if {$last != $records} {
        error "$report lists $records violations and $log counts $last"
    }
    return $records
}

# The last antenna check in the route log is the one that writes the report
proc flow::antenna_count {report log} {
    set listed [string length [string trim [read_text $report]]]
    set text [read_text $log]
    set nets [regexp -all -inline -line {ANT-0002\]\s+Found (\S+) net violations\.} $text]
    set pins [regexp -all -inline -line {ANT-0001\]\s+Found (\S+) pin violations\.} $text]
    if {![llength $nets] || ![llength $pins]} {
        error "$log gives no antenna check"
    }
    set nets [count [lindex $nets end] "the antenna net count"]
    set pins [count [lindex $pins end] "the antenna pin count"]
    if {($nets > 0) != ($listed > 0) || ($pins > 0) != ($nets > 0)} {
        error "$log counts $nets antenna nets and $pins pins, which $report does not match"
    }
    return $nets
}

# FLOW SUMMARY

# Cell count without fill and tap cells, with the design area and the
# utilisation, from the final report log. Returns a dict.
proc flow::design_size {log} {
    set text [read_text $log]
    if {![regexp -line {^\s*Total\s+(\d+)\s+\S+\s*$} $text -> cells]} {
        error "$log has no cell type report"
    }
    foreach kind {Fill Tap} {
        if {[regexp -line "^\\s*$kind cell\\s+(\\d+)\\s+\\S+\\s*\$" $text -> count]} {
            incr cells -$count
        }
    }
    if {![regexp -line {^Design area (\S+) um\^2 (\S+)% utilization} $text -> area utilisation]} {
        error "$log gives no design area"
    }
    return [dict create cells $cells area_um2 [number $area "design area"] \
        utilisation_pct [number $utilisation utilisation]]
}
