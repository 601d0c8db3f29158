#!/usr/bin/env tclsh

namespace eval csb_code {
    variable pi [expr {acos(-1.0)}]
    variable phases 8
    variable mode_bits 4

    # Code fields: leg indices, first bit, bit count
    variable fields {
        {0}   0 5
        {3 5} 5 4
        {2}   9 2
        {6}  11 4
    }

    variable usage {usage: tclsh tools/csb_code.tcl -bits_us {G0 G1 ..} ?-a_h3_1 A? ?-a_h3_5 A? ?-a_deep A?
        ?-h3_deep H3? -out FILE ?-rtl FILE? ?-rb1 OHM? ?-x X? ?-cac F? ?-crf F? ?-cb F? ?-rs OHM? ?-rsw OHM?
        ?-flo HZ? ?-frf HZ?}

    # Defaults and allowed ranges of the command-line inputs
    variable inputs {
        a_h3_1 25       2      200
        a_h3_5 25       2      200
        a_deep 25       2      200
        h3_deep 7       1.5    20
        rb1    350      10     1e5
        cac    100e-12  1e-13  1e-6
        crf    1e-12    0      1e-9
        cb     60e-12   0      1e-6
        rs     50       1      1e4
        rsw    10       0      1e3
        flo    200e6    1e6    1e11
        frf    205e6    1e6    1e11
    }
}

# A finite number in decimal notation; Tcl's own test also takes NaN and Inf
proc csb_code::is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# COMPLEX ARITHMETIC

source [file join [file dirname [info script]] complex.tcl]
interp alias {} csb_code::cadd {} complex::add
interp alias {} csb_code::csub {} complex::subtract
interp alias {} csb_code::cmul {} complex::multiply
interp alias {} csb_code::cdiv {} complex::divide
interp alias {} csb_code::cinv {} complex::inverse
interp alias {} csb_code::cabs {} complex::magnitude

# EIGENVALUES

# Sign of the phase that leg n carries at harmonic k. In this circuit the
# pulse runs lo0 to lo7, so leg n adds g_n (1 + A exp(+j n k pi/4)), the
# conjugate of the reference's equation (2.4).
proc csb_code::phase_sign {convention} {
    switch -- $convention {
        circuit      {return 1}
        dissertation {return -1}
        default      {error "unknown convention '$convention', expected circuit or dissertation"}
    }
}

# Termination admittance Y_B,k of a circulant {g0 .. g7} around gain A
proc csb_code::eigen {circulant gain k {convention circuit}} {
    variable pi
    variable phases
    if {[llength $circulant] != $phases} {
        error "a circulant has $phases entries, not [llength $circulant]"
    }
    set sign [phase_sign $convention]
    set y {0.0 0.0}
    set n 0
    foreach g $circulant {
        set theta [expr {$sign * 2.0 * $pi * $n * $k / $phases}]
        set term [list [expr {$g * (1.0 + $gain * cos($theta))}] [expr {$g * $gain * sin($theta)}]]
        set y [cadd $y $term]
        incr n
    }
    return $y
}

proc csb_code::h3_of {circulant gain {convention circuit}} {
    set y1 [lindex [eigen $circulant $gain 1 $convention] 0]
    set y3 [lindex [eigen $circulant $gain 3 $convention] 0]
    if {$y1 <= 0} {
        error "Re(Y_B,1) is not positive"
    }
    return [expr {$y3 / $y1}]
}

# DESIGN EQUATIONS

# Circulant for the fundamental termination Z1 = rb (1 + j x) and the
# third-harmonic conductance ratio h3, by equations (2.37) to (2.41) of
# Reconfigurable Passive Mixer-First Receivers, Section 2.4.2. An inductive
# x is made by leg 2 in the reference's sign and by leg 6 in this circuit's.
proc csb_code::design {rb x h3 gain {convention circuit}} {
    foreach {name value} [list rb $rb x $x h3 $h3 gain $gain] {
        if {![string is double -strict $value]} {
            error "$name '$value' is not a number"
        }
    }
    set sign [phase_sign $convention]
    if {$rb <= 0} {
        error "rb must be positive, not $rb"
    }
    if {$gain <= 0} {
        error "gain must be positive, not $gain"
    }
    if {$h3 <= -1} {
        error "H3 must be above -1, not $h3"
    }

    set ax [expr {abs($x)}]
    set l3 [expr {sqrt(2.0) * abs(1.0 - $h3) / (2.0 * (1.0 + $h3))}]
    set denominator [expr {(1.0 + $h3) / 2.0 - sqrt(2.0) * abs(1.0 - $h3) / (2.0 * $gain) - $ax / $gain}]
    if {$denominator <= 0 || 1.0 - 2.0 * $l3 / $gain <= 0} {
        error "H3 = $h3 with x = $x is out of reach at A = $gain"
    }
    set r0 [expr {$rb * (1.0 + $gain) * (1.0 + $x * $x) / $denominator}]
    set bq [expr {$ax / (1.0 + $x * $x) * $r0 / ($gain * $rb)}]
    set bh3 [expr {$l3 * (1.0 + (1.0 + $bq) / $gain) / (1.0 - 2.0 * $l3 / $gain)}]

    set b [lrepeat 8 0.0]
    lset b 0 1.0
    if {$h3 >= 1} {
        lset b 3 $bh3
        lset b 5 $bh3
    } else {
        lset b 1 $bh3
        lset b 7 $bh3
    }
    if {$ax > 0} {
        set inductive [expr {$sign > 0 ? 6 : 2}]
        set leg [expr {$x > 0 ? $inductive : 8 - $inductive}]
        lset b $leg $bq
    }
    set circulant [lmap value $b {expr {$value / $r0}}]
    return [dict create r0 $r0 bq $bq bh3 $bh3 b $b circulant $circulant]
}

# MATCH TARGET

# Input impedance at frf through Cac, the RF node capacitance and the mixer,
# by the harmonic LTI model (Section 2.3 of the reference) at k = 1 only, for
# a termination admittance y1 = {Re Im} per phase.
proc csb_code::input_impedance {y1 settings} {
    variable pi
    variable phases
    dict with settings {}
    set scale [expr {pow(sin($pi / $phases) / ($pi / $phases), 2) / $phases}]
    set zrad [expr {($rs + $rsw) * $phases / (1.0 - $phases * $scale)}]
    set w [expr {2.0 * $pi * $frf}]
    set wif [expr {2.0 * $pi * ($frf - $flo)}]

    set yb [cadd $y1 [list [expr {1.0 / $zrad}] [expr {$wif * $cb}]]]
    set zmixer [cadd [list $rsw 0.0] [cmul [list $scale 0.0] [cinv $yb]]]
    set znode [cinv [cadd [cinv $zmixer] [list 0.0 [expr {$w * $crf}]]]]
    return [cadd $znode [list 0.0 [expr {-1.0 / ($w * $cac)}]]]
}

# x of Z1 = rb (1 + j x) that nulls the input reactance, with the real part of
# Y_B,1 held at 1/rb1. Steps away from zero susceptance on the side that the
# IF sign calls for, then bisects the first crossing.
proc csb_code::match_x {settings} {
    dict with settings {}
    set g [expr {1.0 / $rb1}]
    set direction [expr {$frf > $flo ? -1.0 : 1.0}]
    set step [expr {$direction * 0.02 * $g}]
    set low 0.0
    set f_low [lindex [input_impedance [list $g $low] $settings] 1]
    set high {}
    for {set i 1} {$i <= 500} {incr i} {
        set b [expr {$i * $step}]
        set f_b [lindex [input_impedance [list $g $b] $settings] 1]
        if {($f_b < 0) != ($f_low < 0)} {
            set high $b
            break
        }
        set low $b
        set f_low $f_b
    }
    if {$high eq {}} {
        error "no termination susceptance nulls the input reactance"
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        set f_middle [lindex [input_impedance [list $g $middle] $settings] 1]
        if {($f_middle < 0) == ($f_low < 0)} {
            set low $middle
            set f_low $f_middle
        } else {
            set high $middle
        }
    }
    return [expr {-0.5 * ($low + $high) / $g}]
}

# CODES

# Conductance of each code bit with every bit at exactly its binary weight
proc csb_code::binary_bits {unit} {
    variable fields
    set bits {}
    foreach {legs first count} $fields {
        for {set i 0} {$i < $count} {incr i} {
            lappend bits [expr {$unit * (1 << $i)}]
        }
    }
    return $bits
}

proc csb_code::bit_count {} {
    variable fields
    set total 0
    foreach {legs first count} $fields {
        incr total $count
    }
    return $total
}

# Checks a list of bit conductances in siemens, one per code bit and per leg.
# Each bit must lie within 20 % of its binary weight times the first bit, so
# a list in the wrong order or in the wrong unit is refused.
proc csb_code::check_bits {bits} {
    variable fields
    set expected [bit_count]
    if {[llength $bits] != $expected} {
        error "expected $expected bit conductances, not [llength $bits]"
    }
    foreach g $bits {
        if {![is_number $g]} {
            error "bit conductance '$g' is not a number"
        }
        if {$g <= 0} {
            error "bit conductance $g is not positive"
        }
    }
    set unit [lindex $bits 0]
    foreach {legs first count} $fields {
        for {set i 0} {$i < $count} {incr i} {
            set ratio [expr {[lindex $bits [expr {$first + $i}]] / ($unit * (1 << $i))}]
            if {$ratio < 0.8 || $ratio > 1.25} {
                error [format "bit %d is %.2f times its binary weight of bit 0" [expr {$first + $i}] $ratio]
            }
        }
    }
    return $bits
}

proc csb_code::circulant_of {code bits} {
    variable fields
    set circulant [lrepeat 8 0.0]
    foreach {legs first count} $fields {
        for {set i 0} {$i < $count} {incr i} {
            set bit [expr {$first + $i}]
            if {!(($code >> $bit) & 1)} {
                continue
            }
            foreach leg $legs {
                lset circulant $leg [expr {[lindex $circulant $leg] + [lindex $bits $bit]}]
            }
        }
    }
    return $circulant
}

proc csb_code::units_of {code} {
    variable fields
    set result {}
    foreach {legs first count} $fields {
        lappend result [expr {($code >> $first) & ((1 << $count) - 1)}]
    }
    return $result
}

proc csb_code::conductance_of {code bits} {
    set total 0.0
    foreach g [circulant_of $code $bits] {
        set total [expr {$total + $g}]
    }
    return $total
}

proc csb_code::field_of {leg} {
    variable fields
    foreach {legs first count} $fields {
        if {$leg in $legs} {
            return [list $first $count]
        }
    }
    error "leg $leg has no code field"
}

# Realizable code nearest to the design circulant. The error is the larger of
# the Y_B,1 distance over |Y_B,1| and the H3 distance over H3.
proc csb_code::nearest_code {ideal gain bits} {
    set target [eigen $ideal $gain 1]
    set h3 [h3_of $ideal $gain]
    set scale [cabs $target]
    lassign [field_of 0] first0 count0
    lassign [field_of 3] first35 count35
    lassign [field_of [expr {[lindex $ideal 6] > 0 ? 6 : 2}]] first_reactive count_reactive
    set best {}
    for {set leg0 0} {$leg0 < (1 << $count0)} {incr leg0} {
        for {set leg35 0} {$leg35 < (1 << $count35)} {incr leg35} {
            for {set reactive 0} {$reactive < (1 << $count_reactive)} {incr reactive} {
                set code [expr {($leg0 << $first0) | ($leg35 << $first35) | ($reactive << $first_reactive)}]
                set circulant [circulant_of $code $bits]
                set y1 [eigen $circulant $gain 1]
                if {[lindex $y1 0] <= 0} {
                    continue
                }
                set error_y1 [expr {[cabs [csub $y1 $target]] / $scale}]
                set error_h3 [expr {abs([h3_of $circulant $gain] - $h3) / $h3}]
                set error [expr {max($error_y1, $error_h3)}]
                if {$best eq {} || $error < [dict get $best error]} {
                    set best [dict create code $code error $error error_y1 $error_y1 error_h3 $error_h3]
                }
            }
        }
    }
    return $best
}

# One code of the table: design circulant, nearest code and what it realizes
proc csb_code::make_code {h3 gain rb x bits} {
    check_bits $bits
    set design [design $rb $x $h3 $gain]
    set result [nearest_code [dict get $design circulant] $gain $bits]
    set code [dict get $result code]
    set circulant [circulant_of $code $bits]
    dict set result design $design
    dict set result y1 [eigen $circulant $gain 1]
    dict set result y3 [eigen $circulant $gain 3]
    dict set result h3 [h3_of $circulant $gain]
    dict set result gload [conductance_of $code $bits]
    return $result
}

# BENCH OUTPUT

# Values of the named figures in a line printed by signoff sim, such as
# "csb_legs tt: g_b0_us=36.036, g_b1_us=72.016"
proc csb_code::figures {output names} {
    set result {}
    foreach name $names {
        if {![regexp "\[ ,\]$name=(\[^, \n\]+)" $output -> value]} {
            error "no $name in the bench output"
        }
        if {![is_number $value]} {
            error "$name '$value' is not a number"
        }
        lappend result $value
    }
    return $result
}

proc csb_code::bit_names {} {
    set names {}
    for {set bit 0} {$bit < [bit_count]} {incr bit} {
        lappend names g_b${bit}_us
    }
    return $names
}

# COMMAND LINE

proc csb_code::parse {arguments} {
    variable inputs
    variable usage
    set settings [dict create]
    foreach {name default low high} $inputs {
        dict set settings $name $default
    }
    set out {}
    set rtl {}
    set x {}
    set bits {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {![string match -* $option]} {
            error "unexpected argument '$option'\n$usage"
        }
        set name [string range $option 1 end]
        if {$name ni [concat [dict keys $settings] out rtl x bits_us]} {
            error "unknown option $option\n$usage"
        }
        if {![llength $arguments]} {
            error "option $option needs a value"
        }
        set arguments [lassign $arguments value]
        switch -- $name {
            out {set out $value}
            rtl {set rtl $value}
            bits_us {
                if {[catch {llength $value} length] || $length == 0} {
                    error "-bits_us '$value' is not a list of conductances"
                }
                set bits {}
                foreach g $value {
                    if {![is_number $g]} {
                        error "-bits_us: '$g' is not a number"
                    }
                    lappend bits [expr {$g * 1e-6}]
                }
            }
            x {
                if {![string is double -strict $value]} {
                    error "-x '$value' is not a number"
                }
                set x $value
            }
            default {
                if {![string is double -strict $value]} {
                    error "$option '$value' is not a number"
                }
                dict set settings $name $value
            }
        }
    }
    if {$out eq {}} {
        error "missing -out FILE\n$usage"
    }
    if {$bits eq {}} {
        error "missing -bits_us, the measured conductance of each code bit\n$usage"
    }
    check_bits $bits
    foreach {name default low high} $inputs {
        set value [dict get $settings $name]
        if {$value < $low || $value > $high} {
            error "-$name $value is out of range, expected $low to $high"
        }
    }
    if {[dict get $settings frf] == [dict get $settings flo]} {
        error "-frf must differ from -flo"
    }
    dict set settings out $out
    dict set settings rtl $rtl
    dict set settings x $x
    dict set settings bits $bits
    return $settings
}

proc csb_code::format_code {name result gain} {
    set design [dict get $result design]
    set units [units_of [dict get $result code]]
    lassign [dict get $result y1] y1_re y1_im
    lassign [dict get $result y3] y3_re y3_im
    set lines {}
    lappend lines [format "* %s: A = %g, design R0 = %.0f Ohm, b = %s" $name $gain \
        [dict get $design r0] [lmap b [dict get $design b] {format %.3f $b}]]
    lappend lines [format "*   fields of legs 0, 3 and 5, 2, 6: %s" $units]
    lappend lines [format "*   Y_B,1 = %.3f %+.3fj mS, Y_B,3 = %.3f %+.3fj mS, H3 = %.2f" \
        [expr {$y1_re * 1e3}] [expr {$y1_im * 1e3}] [expr {$y3_re * 1e3}] [expr {$y3_im * 1e3}] \
        [dict get $result h3]]
    lappend lines [format "*   off the equations by %.1f %% in Y_B,1 and %.1f %% in H3" \
        [expr {100.0 * [dict get $result error_y1]}] [expr {100.0 * [dict get $result error_h3]}]]
    return $lines
}

# Mode table of the control logic, a row per code. The first row is the
# mode that reset selects, and a mode outside the table gets the first row's
# code, which the logic never loads because it refuses such a write.
proc csb_code::rtl_table {command rows} {
    variable mode_bits
    set width [bit_count]
    if {[llength $rows] % 2} {
        error "a mode table row is a name and a code"
    }
    set count [expr {[llength $rows] / 2}]
    if {$count == 0 || $count > (1 << $mode_bits)} {
        error "the mode table holds 1 to [expr {1 << $mode_bits}] rows, not $count"
    }
    set lines [list "// Generated by tools/csb_code.tcl. Do not edit: rerun the script." "// $command" ""]
    set number 0
    foreach {name code} $rows {
        if {![regexp {^[A-Z][A-Z0-9_]*$} $name]} {
            error "mode name '$name' is not an upper-case identifier"
        }
        if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $width)} {
            error "code '$code' of $name does not fit $width bits"
        }
        lappend lines [format "localparam logic \[%d:0\] %s = %d'd%d;" [expr {$mode_bits - 1}] $name $mode_bits $number]
        incr number
    }
    set first [lindex $rows 0]
    lappend lines [format "localparam logic \[%d:0\] MODE_RESET = %s;" [expr {$mode_bits - 1}] $first]
    lappend lines ""
    lappend lines [format "function automatic logic mode_known(input logic \[%d:0\] mode);" [expr {$mode_bits - 1}]]
    lappend lines "  case (mode)"
    lappend lines "    [join [dict keys $rows] {, }]: mode_known = 1'b1;"
    lappend lines "    default: mode_known = 1'b0;"
    lappend lines "  endcase"
    lappend lines "endfunction"
    lappend lines ""
    lappend lines [format "function automatic logic \[%d:0\] mode_code(input logic \[%d:0\] mode);" \
        [expr {$width - 1}] [expr {$mode_bits - 1}]]
    lappend lines "  case (mode)"
    foreach {name code} $rows {
        lappend lines [format "    %s: mode_code = %d'd%d;  // fields %s" $name $width $code [units_of $code]]
    }
    lappend lines [format "    default: mode_code = %d'd%d;" $width [lindex $rows 1]]
    lappend lines "  endcase"
    lappend lines "endfunction"
    return $lines
}

proc csb_code::write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc csb_code::main {arguments} {
    set settings [parse $arguments]
    set bits [dict get $settings bits]
    set rb1 [dict get $settings rb1]
    set x [dict get $settings x]
    if {$x eq {}} {
        set x [match_x $settings]
    }
    set rb [expr {$rb1 / (1.0 + $x * $x)}]

    set gain1 [dict get $settings a_h3_1]
    set gain5 [dict get $settings a_h3_5]
    set gain_deep [dict get $settings a_deep]
    set h3_deep [dict get $settings h3_deep]
    set code1 [make_code 1.0 $gain1 $rb $x $bits]
    set code5 [make_code 5.0 $gain5 $rb $x $bits]
    set code_deep [make_code $h3_deep $gain_deep $rb $x $bits]

    set command "tclsh tools/csb_code.tcl [join [lmap word $arguments {expr {[llength $word] > 1 ? "\"$word\"" : $word}}]]"
    set lines [list "* Generated by tools/csb_code.tcl. Do not edit: rerun the script." "* $command"]
    lappend lines [format "* Target Z_B,1 = %.1f %+.1fj Ohm (1/Re(Y_B,1) = %g Ohm, x = %.4f)" \
        $rb [expr {$rb * $x}] $rb1 $x]
    lappend lines "* Bit conductances, code0 up, uS: [lmap g $bits {format %.2f [expr {$g * 1e6}]}]"
    lappend lines {*}[format_code "H3 = 1" $code1 $gain1]
    lappend lines {*}[format_code "H3 = 5" $code5 $gain5]
    lappend lines {*}[format_code "deep, H3 = $h3_deep" $code_deep $gain_deep]
    lappend lines ""
    lappend lines ".param a_h3_1 = $gain1"
    lappend lines ".param a_h3_5 = $gain5"
    lappend lines ".param a_deep = $gain_deep"
    lappend lines ".param code_h3_1 = [dict get $code1 code]"
    lappend lines ".param code_h3_5 = [dict get $code5 code]"
    lappend lines ".param code_deep = [dict get $code_deep code]"
    lappend lines [format ".param gload_h3_1 = %.4e" [dict get $code1 gload]]
    lappend lines [format ".param gload_h3_5 = %.4e" [dict get $code5 gload]]
    lappend lines [format ".param gload_deep = %.4e" [dict get $code_deep gload]]

    write_lines [dict get $settings out] $lines
    if {[dict get $settings rtl] ne {}} {
        write_lines [dict get $settings rtl] [rtl_table $command \
            [list MODE_H3_1 [dict get $code1 code] MODE_H3_5 [dict get $code5 code] \
                  MODE_DEEP [dict get $code_deep code]]]
    }
    foreach line [lrange $lines 2 end] {
        if {[string match "\\**" $line]} {
            puts [string range $line 2 end]
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {csb_code::main $argv} message]} {
        puts stderr "csb_code: $message"
        exit 1
    }
}
