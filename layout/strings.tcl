# Series strings of resistor halves in an extracted netlist. The network
# phase draws every unit strip as two halves in series, and the 2^k strings
# of one code bit run between the same two nets, each with its own midpoint.
# Strings that agree in their ends, body and sizes carry the same midpoint
# voltage, so they are written as one string with M = k: one midpoint per
# bit in place of one per strip.

namespace eval strings {}

# Element lines as {name nodes rest}; a resistor of the kit has three nodes,
# a MOS four, a capacitor two
proc strings::parse {line} {
    set fields [regexp -all -inline {\S+} $line]
    set name [lindex $fields 0]
    switch -- [string index $name 0] {
        C {set count 2}
        X {
            if {[llength $fields] < 5} {
                error "strings: element line '$line' has too few fields"
            }
            set model [lsearch -inline -glob $fields sky130_fd_pr__*]
            if {$model eq {}} {
                error "strings: element line '$line' names no kit device"
            }
            set count [expr {[lsearch -exact $fields $model] - 1}]
        }
        default {error "strings: element line '$line' is neither a device nor a capacitor"}
    }
    list $name [lrange $fields 1 $count] [lrange $fields [expr {$count + 1}] end]
}

proc strings::is_resistor {rest} {
    string match sky130_fd_pr__res_* [lindex $rest 0]
}

# Multiplier of a device, 1 when none is given
proc strings::multiplier {rest} {
    foreach field $rest {
        if {[regexp -nocase {^m=(\S+)$} $field -> value]} {
            if {![string is double -strict $value]} {
                error "strings: multiplier '$field' is not a number"
            }
            return $value
        }
    }
    return 1
}

proc strings::without_multiplier {rest} {
    lsearch -all -inline -not -regexp $rest {^[mM]=}
}

# The merged lines, in the order of the input. ports are never midpoints.
proc strings::merge {lines ports} {
    set elements {}
    foreach line $lines {
        if {[string trim $line] eq {}} {
            continue
        }
        lappend elements [parse $line]
    }

    # DEVICE TERMINALS PER NET
    set uses [dict create]
    foreach element $elements {
        lassign $element name nodes rest
        if {[string index $name 0] ne "X"} {
            continue
        }
        set terminals [expr {[is_resistor $rest] ? [lrange $nodes 0 1] : $nodes}]
        foreach node $terminals {
            dict lappend uses $node $name
        }
    }
    set by_name [dict create]
    foreach element $elements {
        dict set by_name [lindex $element 0] $element
    }

    # STRINGS
    # A midpoint joins exactly two resistor terminals of two resistors with
    # the same body and multiplier 1, and nothing else
    set groups [dict create]
    dict for {node names} $uses {
        if {$node in $ports || [llength $names] != 2 || [lindex $names 0] eq [lindex $names 1]} {
            continue
        }
        set halves {}
        foreach name $names {
            lassign [dict get $by_name $name] - nodes rest
            if {![is_resistor $rest] || [multiplier $rest] != 1} {
                break
            }
            set end [lindex $nodes [expr {[lindex $nodes 0] eq $node ? 1 : 0}]]
            lappend halves [list $name $end [lindex $nodes 2] $rest]
        }
        if {[llength $halves] != 2} {
            continue
        }
        lassign $halves first second
        if {[lindex $first 2] ne [lindex $second 2]} {
            continue
        }
        if {[string compare [lindex $first 1] [lindex $second 1]] > 0 \
                || ([lindex $first 1] eq [lindex $second 1] && [string compare [lindex $first 3] [lindex $second 3]] > 0)} {
            lassign [list $second $first] first second
        }
        set key [list [lindex $first 1] [lindex $first 3] [lindex $second 1] [lindex $second 3] [lindex $first 2]]
        dict lappend groups $key [list $node [lindex $first 0] [lindex $second 0]]
    }

    # ONE STRING PER GROUP
    set dropped [dict create]
    set renamed [dict create]
    set scale [dict create]
    dict for {key strings} $groups {
        if {[llength $strings] < 2} {
            continue
        }
        lassign [lindex $strings 0] keep_node keep_first keep_second
        dict set scale $keep_first [llength $strings]
        dict set scale $keep_second [llength $strings]
        foreach string [lrange $strings 1 end] {
            lassign $string node first second
            dict set dropped $first 1
            dict set dropped $second 1
            dict set renamed $node $keep_node
        }
    }

    set result {}
    foreach element $elements {
        lassign $element name nodes rest
        if {[dict exists $dropped $name]} {
            continue
        }
        set nodes [lmap node $nodes {
            expr {[dict exists $renamed $node] ? [dict get $renamed $node] : $node}
        }]
        if {[string index $name 0] eq "C" && [lindex $nodes 0] eq [lindex $nodes 1]} {
            continue
        }
        if {[dict exists $scale $name]} {
            set rest [concat [without_multiplier $rest] "M=[dict get $scale $name]"]
        }
        lappend result [join [concat $name $nodes $rest]]
    }
    return $result
}
