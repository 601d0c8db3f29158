namespace eval table {}

# A complex vector fills two columns of one name, returned as NAME.re and NAME.im.
# An operating point is written as a one-point dc sweep, so a caller may accept
# a single row.
proc table::read {path {minimum_rows 2}} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set handle [open $path r]
    set lines [split [string trim [::read $handle]] \n]
    close $handle
    if {[llength $lines] < $minimum_rows + 1} {
        error "table $path has no data"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ni {time frequency i-sweep v-sweep}} {
        error "table $path does not start with a time, frequency or sweep column"
    }

    # Column names, complex pairs split
    set names {}
    set count [llength $header]
    for {set i 0} {$i < $count} {incr i} {
        set name [lindex $header $i]
        if {$i + 1 < $count && [lindex $header [expr {$i + 1}]] eq $name} {
            lappend names $name.re $name.im
            incr i
        } else {
            lappend names $name
        }
    }

    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "table $path line $row has [llength $values] values for [llength $names] columns"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
                error "table $path line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc table::column {columns name} {
    if {![dict exists $columns $name]} {
        error "table has no column $name"
    }
    return [dict get $columns $name]
}
