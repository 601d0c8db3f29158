package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set tool [file join $here .. tools csb_code.tcl]
source $tool

set scratch [file join [file dirname [file normalize [info script]]] .. build tests csb_code_cases]
file mkdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc impedance {circulant gain k convention} {
    csb_code::cinv [csb_code::eigen $circulant $gain $k $convention]
}

# Runs the tool and returns {exit_status output}
proc run_tool {args} {
    set status [catch {exec tclsh $::tool {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [list [lindex $code 2] $output]
        }
        return [list -1 $output]
    }
    return [list 0 $output]
}

# TABLE 2.1 OF THE REFERENCE

set a30 [expr {pow(10.0, 30.0 / 20.0)}]
set table {}
set handle [open [file join $here cases csb_table_2_1.txt] r]
foreach line [split [read $handle] \n] {
    if {[string trim $line] eq {} || [string match #* [string trim $line]]} {
        continue
    }
    lappend table [regexp -all -inline {\S+} $line]
}
close $handle

test table-rows {the case file holds the four circulants} -body {
    lmap row $table {lindex $row 0}
} -result {a b c d}

foreach row $table {
    lassign $row case zr zi h3 r0 b2 b3 z3r z3i z5r z5i
    set x [expr {double($zi) / $zr}]
    set design [csb_code::design $zr $x $h3 $a30 dissertation]
    set circulant [dict get $design circulant]
    set b [dict get $design b]

    test table-$case-b "case ($case): b2 and b3 to the printed two decimals" -body {
        list [near [lindex $b 2] $b2 0.006] [near [lindex $b 3] $b3 0.006] \
             [near [lindex $b 5] $b3 0.006] [lindex $b 6]
    } -result {1 1 1 0.0}

    foreach k {1 3 5} re [list $zr $z3r $z5r] im [list $zi $z3i $z5i] {
        test table-$case-z$k "case ($case): Z_B,$k = $re + j$im Ohm to the printed ohm" -body {
            lassign [impedance $circulant $a30 $k dissertation] zre zim
            list [near $zre $re 1.0] [near $zim $im 1.0]
        } -result {1 1}
    }

    # The caption of Figure 2.3 prints R0 = 4.73 kOhm for case (c), which
    # gives Z_B,1 = 420 Ohm and Z_B,3 = 84.5 Ohm against the 400 and 80 of the
    # table. Case (c) is held to its impedances, and R0 only in the others.
    if {$case ne "c"} {
        test table-$case-r0 "case ($case): R0 = $r0 kOhm within 1 %" -body {
            near [expr {[dict get $design r0] / 1e3}] $r0 [expr {0.01 * $r0}]
        } -result 1
    }
}

test table-c-caption {the printed R0 of case (c) misses its own Z_B,1 by 5 %} -body {
    set printed [lmap g {1 0 0 0.5 0 0.5 0 0} {expr {$g / 4.73e3}}]
    format %.0f [lindex [impedance $printed $a30 1 dissertation] 0]
} -result 420

# KNOWN ANSWERS

test eigen-real {Y_B,1 and Y_B,3 of g0 = 1 mS, g3 = g5 = 0.5 mS at A = 10} -body {
    set circulant {1e-3 0 0 0.5e-3 0 0.5e-3 0 0}
    lassign [csb_code::eigen $circulant 10 1] y1 y1i
    lassign [csb_code::eigen $circulant 10 3] y3 y3i
    list [format %.4f [expr {$y1 * 1e3}]] [format %.4f [expr {$y3 * 1e3}]] \
         [near $y1i 0 1e-12] [near $y3i 0 1e-12]
} -result {4.9289 19.0711 1 1}

test eigen-leg6-circuit {leg 6 alone makes Y_B,1 inductive in this circuit} -body {
    set circulant {0 0 0 0 0 0 0.1e-3 0}
    lmap k {1 3} {
        lmap part [csb_code::eigen $circulant 10 $k circuit] {format %.4f [expr {$part * 1e3}]}
    }
} -result {{0.1000 -1.0000} {0.1000 1.0000}}

test eigen-leg6-reference {leg 6 alone is capacitive in the reference's sign} -body {
    lmap part [csb_code::eigen {0 0 0 0 0 0 0.1e-3 0} 10 1 dissertation] {format %.4f [expr {$part * 1e3}]}
} -result {0.1000 1.0000}

test design-leg {an inductive x goes to leg 6 here and to leg 2 in the reference} -body {
    set here_b [dict get [csb_code::design 350 0.5 5 25 circuit] b]
    set there_b [dict get [csb_code::design 350 0.5 5 25 dissertation] b]
    list [expr {[lindex $here_b 6] > 0}] [lindex $here_b 2] \
         [expr {[lindex $there_b 2] > 0}] [lindex $there_b 6]
} -result {1 0.0 1 0.0}

test design-match {the design circulant meets Z1 and H3 exactly at A = 25} -body {
    set design [csb_code::design 182.9 0.9557 5 25]
    set circulant [dict get $design circulant]
    lassign [impedance $circulant 25 1 circuit] zre zim
    list [format %.1f $zre] [format %.1f $zim] [format %.3f [csb_code::h3_of $circulant 25]]
} -result {182.9 174.8 5.000}

test design-plain-values {H3 = 5 and H3 = 1 with no complex term at A = 25 and 350 Ohm} -body {
    set five [csb_code::design 350 0 5 25]
    set one [csb_code::design 350 0 1 25]
    list [format %.0f [dict get $five r0]] [format %.3f [dict get $five bh3]] \
         [format %.0f [dict get $one r0]]
} -result {3152 0.509 9100}

test lti-resistive {with no reactance the input is Rsw + scale (ZB || Zrad)} -body {
    set settings {rs 50 rsw 10 frf 205e6 flo 200e6 cb 0 crf 0 cac 1}
    lassign [csb_code::input_impedance [list [expr {1.0 / 350}] 0.0] $settings] re im
    list [format %.2f $re] [near $im 0 1e-6]
} -result {50.08 1}

test lti-match {the default match nulls the input reactance with about 110 uS on leg 6} -body {
    set settings {rs 50 rsw 10 frf 205e6 flo 200e6 cb 60e-12 crf 1e-12 cac 100e-12 rb1 350}
    set x [csb_code::match_x $settings]
    lassign [csb_code::input_impedance [list [expr {1.0 / 350}] [expr {-$x / 350}]] $settings] re im
    set g6 [expr {$x / (25 * 350.0)}]
    list [near $im 0 1e-6] [expr {$re > 45 && $re < 55}] [expr {$g6 > 100e-6 && $g6 < 120e-6}]
} -result {1 1 1}

# CODES

set unit 16e-6
set binary [csb_code::binary_bits $unit]

test code-fields {code bits map to legs 0, 3 and 5, 2 and 6} -body {
    set code [expr {8 | (4 << 5) | (1 << 9) | (3 << 11)}]
    list [csb_code::units_of $code] \
         [lmap g [csb_code::circulant_of $code $binary] {expr {round($g / $unit)}}]
} -result {{8 4 1 3} {8 0 1 4 0 4 3 0}}

test code-nearest {the H3 = 5 code at A = 25 lands within 4 % of its design} -body {
    set result [csb_code::make_code 5.0 25 182.9 0.9557 $binary]
    list [expr {[dict get $result error_y1] < 0.04}] [expr {[dict get $result error_h3] < 0.04}] \
         [expr {[dict get $result h3] > 4.8}] [expr {[dict get $result h3] < 5.2}]
} -result {1 1 1 1}

# MEASURED BIT CONDUCTANCES

# Every bit 10 % above its weight except bit 1 at 5 % below, in uS
set uneven {17.6 30.4 70.4 140.8 281.6 17.6 35.2 70.4 140.8 17.6 35.2 17.6 35.2 70.4}
set uneven [lmap g $uneven {expr {$g * 1e-6}}]

test bits-circulant {each set bit adds its own measured conductance to its legs} -body {
    set code [expr {2 | 4 | (1 << 6) | (1 << 8) | (1 << 10) | (1 << 13)}]
    lmap g [csb_code::circulant_of $code $uneven] {format %.1f [expr {$g * 1e6}]}
} -result {100.8 0.0 35.2 176.0 0.0 176.0 70.4 0.0}

test bits-order {bits 1 and 2 of leg 0 are not interchangeable} -body {
    lmap code {2 4} {format %.1f [expr {[csb_code::conductance_of $code $uneven] * 1e6}]}
} -result {30.4 70.4}

test bits-load {gload counts a shared bit once on leg 3 and once on leg 5} -body {
    format %.1f [expr {[csb_code::conductance_of [expr {1 | (1 << 5)}] $uneven] * 1e6}]
} -result 52.8

test bits-scale {a bit set twice as heavy halves the fields of the H3 = 5 code} -body {
    lmap bits [list $binary [csb_code::binary_bits 32e-6]] {
        csb_code::units_of [dict get [csb_code::make_code 5.0 25 182.9 0.9557 $bits] code]
    }
} -result {{21 11 0 7} {10 5 0 3}}

test bits-choice {a leg-0 bit 4 that is 15 % light is topped up by bit 0} -body {
    set light $binary
    lset light 4 [expr {0.85 * 16 * $unit}]
    set result [csb_code::make_code 5.0 25 182.9 0.9557 $light]
    list [csb_code::units_of [dict get $result code]] [format %.2f [dict get $result h3]]
} -result {{22 10 0 7} 4.86}

test bits-count {a list one bit short fails} -body {
    csb_code::check_bits [lrange $binary 1 end]
} -returnCodes error -match glob -result {expected * bit conductances, not *}

test bits-reversed {a list in reverse order fails} -body {
    csb_code::check_bits [lreverse $binary]
} -returnCodes error -match glob -result {bit 1 is * times its binary weight*}

test bits-garbled {a garbled conductance fails} -body {
    csb_code::check_bits [lreplace $binary 3 3 2.9e-4x]
} -returnCodes error -result {bit conductance '2.9e-4x' is not a number}

test bits-zero {a bit of no conductance fails} -body {
    csb_code::check_bits [lreplace $binary 0 0 0]
} -returnCodes error -result {bit conductance 0 is not positive}

test figures-known {the bench line of the tt run gives each bit in order} -body {
    set handle [open [file join $here cases csb_legs_tt.txt] r]
    set line [read $handle]
    close $handle
    set values [csb_code::figures $line [csb_code::bit_names]]
    list [llength $values] [lindex $values 0] [lindex $values 1] [lindex $values 4] [lindex $values 13] [lindex $values 14]
} -result {15 16 31.91 256.07 64.004 127.95}

test figures-missing {a bench line without the last bit fails} -body {
    csb_code::figures "csb_legs tt: g_b0_us=36.0, g_b1_us=72.0" {g_b0_us g_b1_us g_b2_us}
} -returnCodes error -result {no g_b2_us in the bench output}

test figures-garbled {a garbled figure fails} -body {
    csb_code::figures "csb_legs tt: g_b0_us=36.0, g_b1_us=nan" {g_b0_us g_b1_us}
} -returnCodes error -result {g_b1_us 'nan' is not a number}

# COMMAND LINE

set bits_us [lmap g $binary {expr {$g * 1e6}}]

test cli-writes {the tool writes the code table with its parameters} -body {
    set path [file join $scratch codes.spice]
    lassign [run_tool -bits_us $bits_us -a_h3_1 27.1 -a_h3_5 24.3 -out $path] status output
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set names [lsort [regexp -all -inline -line {^\.param \w+} $text]]
    list $status [string match "* Generated by tools/csb_code.tcl*" [lindex [split $text \n] 0]] $names
} -result {0 1 {{.param a_deep} {.param a_h3_1} {.param a_h3_5} {.param code_deep} {.param code_h3_1} {.param code_h3_5} {.param gload_deep} {.param gload_h3_1} {.param gload_h3_5}}}

test cli-missing-value {an option without its value fails} -body {
    run_tool -bits_us $bits_us -out [file join $scratch missing.spice] -a_h3_1
} -match glob -result {1 *needs a value*}

test cli-missing-out {a run without -out fails} -body {
    run_tool -bits_us $bits_us -a_h3_1 25
} -match glob -result {1 *missing -out*}

test cli-garbled {a garbled gain fails} -body {
    run_tool -bits_us $bits_us -a_h3_5 2x5 -out [file join $scratch garbled.spice]
} -match glob -result {1 *not a number*}

test cli-range {a negative gain fails} -body {
    run_tool -bits_us $bits_us -a_h3_5 -3 -out [file join $scratch range.spice]
} -match glob -result {1 *out of range*}

test cli-unknown {an unknown option fails} -body {
    run_tool -bits_us $bits_us -a_h3_3 25 -out [file join $scratch unknown.spice]
} -match glob -result {1 *unknown option*}

test cli-bits-header {the table records the bit conductances and a command that reruns} -body {
    set path [file join $scratch header.spice]
    run_tool -bits_us $bits_us -out $path
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    list [string match {*-bits_us "16.0 32.0 *"*} [lindex $lines 1]] \
         [string match {* Bit conductances, code0 up, uS: 16.00 32.00 64.00 *} [lindex $lines 3]]
} -result {1 1}

test cli-bits-missing {a run without -bits_us fails} -body {
    run_tool -a_h3_1 25 -out [file join $scratch nobits.spice]
} -match glob -result {1 *missing -bits_us*}

test cli-bits-garbled {a garbled bit conductance fails} -body {
    run_tool -bits_us [lreplace $bits_us 4 4 5a76] -out [file join $scratch garbledbits.spice]
} -match glob -result {1 *'5a76' is not a number*}

test cli-bits-unit {bit conductances given in siemens fail} -body {
    run_tool -bits_us [lreplace $binary 0 0 16] -out [file join $scratch siemens.spice]
} -match glob -result {1 *times its binary weight*}

# MODE TABLE OF THE LOGIC

proc svh_cases {lines} {
    lmap line $lines {
        if {![regexp {^\s+(MODE_\w+|default): mode_code = 15'd(\d+);} $line -> name code]} continue
        list $name $code
    }
}

test rtl-known {each row becomes a mode with its code, and the first is the reset mode} -body {
    set lines [csb_code::rtl_table "tclsh tools/csb_code.tcl -rtl x.svh" {MODE_H3_1 14342 MODE_H3_5 14709}]
    list [lindex $lines 0] [lsearch -all -inline -regexp $lines {^localparam}] [svh_cases $lines] \
         [lsearch -inline -regexp $lines {mode_known = 1'b1}]
} -result {{// Generated by tools/csb_code.tcl. Do not edit: rerun the script.} {{localparam logic [3:0] MODE_H3_1 = 4'd0;} {localparam logic [3:0] MODE_H3_5 = 4'd1;} {localparam logic [3:0] MODE_RESET = MODE_H3_1;}} {{MODE_H3_1 14342} {MODE_H3_5 14709} {default 14342}} {    MODE_H3_1, MODE_H3_5: mode_known = 1'b1;}}

test rtl-order {rows given H3 = 5 first make H3 = 5 mode 0 and the reset mode} -body {
    set lines [csb_code::rtl_table "" {MODE_H3_5 14709 MODE_H3_1 14342}]
    list [lsearch -all -inline -regexp $lines {^localparam}] [lindex [svh_cases $lines] end]
} -result {{{localparam logic [3:0] MODE_H3_5 = 4'd0;} {localparam logic [3:0] MODE_H3_1 = 4'd1;} {localparam logic [3:0] MODE_RESET = MODE_H3_5;}} {default 14709}}

test rtl-wide {a code of 16 bits fails} -body {
    csb_code::rtl_table "" {MODE_H3_1 14342 MODE_H3_5 32768}
} -returnCodes error -result {code '32768' of MODE_H3_5 does not fit 15 bits}

test rtl-garbled {a garbled code fails} -body {
    csb_code::rtl_table "" {MODE_H3_1 143x2}
} -returnCodes error -result {code '143x2' of MODE_H3_1 does not fit 15 bits}

test rtl-name {a mode name that is no identifier fails} -body {
    csb_code::rtl_table "" {{H3 = 1} 14342}
} -returnCodes error -result {mode name 'H3 = 1' is not an upper-case identifier}

test rtl-rows {more rows than the mode field holds fail} -body {
    set rows {}
    for {set i 0} {$i < 17} {incr i} {
        lappend rows MODE_$i $i
    }
    csb_code::rtl_table "" $rows
} -returnCodes error -result {the mode table holds 1 to 16 rows, not 17}

test cli-rtl {-rtl writes the mode table with the codes of the SPICE table} -body {
    set spice [file join $scratch rtl.spice]
    set svh [file join $scratch rtl.svh]
    lassign [run_tool -bits_us $bits_us -a_h3_1 27.1 -a_h3_5 24.3 -out $spice -rtl $svh] status output
    set handle [open $spice r]
    set table [read $handle]
    close $handle
    set handle [open $svh r]
    set lines [split [read $handle] \n]
    close $handle
    regexp -line {^\.param code_h3_1 = (\d+)} $table -> code1
    regexp -line {^\.param code_h3_5 = (\d+)} $table -> code5
    list $status [string match "// Generated by tools/csb_code.tcl*" [lindex $lines 0]] \
         [string match "*-rtl $svh" [lindex $lines 1]] \
         [expr {[lrange [svh_cases $lines] 0 1] eq [list [list MODE_H3_1 $code1] [list MODE_H3_5 $code5]]}]
} -result {0 1 1 1}

test cli-rtl-value {-rtl without its file fails} -body {
    run_tool -bits_us $bits_us -out [file join $scratch rtlvalue.spice] -rtl
} -match glob -result {1 *needs a value*}

# The codes themselves move whenever make codes runs, so the two committed
# tables are held to each other and not to fixed values.
test committed-tables {the committed mode table and SPICE table hold the same codes} -body {
    set handle [open [file join $here .. spice csb_codes.spice] r]
    set table [read $handle]
    close $handle
    set handle [open [file join $here .. rtl csb_modes.svh] r]
    set lines [split [read $handle] \n]
    close $handle
    set expected {}
    foreach name {h3_1 h3_5 deep} {
        if {[regexp -line "^\\.param code_$name = (\\d+)" $table -> code]} {
            lappend expected [list MODE_[string toupper $name] $code]
        }
    }
    lappend expected [list default [lindex $expected 0 1]]
    list [llength $expected] [expr {[svh_cases $lines] eq $expected}] \
         [expr {[lindex [split $table \n] 1] eq "* [string range [lindex $lines 1] 3 end]"}]
} -result {4 1 1}

test deep-code {the deep code at A = 24.5 fills legs 3 and 5 and lands near H3 = 6.8} -body {
    set result [csb_code::make_code 7.0 24.5 170.0 1.0293 $binary]
    list [lindex [csb_code::units_of [dict get $result code]] 1] \
         [expr {[dict get $result h3] > 6.6 && [dict get $result h3] < 7.0}] \
         [expr {[dict get $result error_y1] < 0.06}]
} -result {15 1 1}

test cli-deep {-h3_deep and -a_deep set the deep code, and the mode table gets its row} -body {
    set spice [file join $scratch deep.spice]
    set svh [file join $scratch deep.svh]
    lassign [run_tool -bits_us $bits_us -a_deep 24.5 -h3_deep 6 -out $spice -rtl $svh] status output
    set handle [open $spice r]
    set table [read $handle]
    close $handle
    set handle [open $svh r]
    set lines [split [read $handle] \n]
    close $handle
    regexp -line {^\.param code_deep = (\d+)} $table -> code
    regexp -line {^\.param a_deep = (\S+)} $table -> gain
    list $status $gain [string match "*deep, H3 = 6:*" $table] [lindex [svh_cases $lines] 2 0] \
         [expr {[lindex [svh_cases $lines] 2 1] == $code}]
} -result {0 24.5 1 MODE_DEEP 1}

test cli-deep-range {an H3 of the deep code below 1.5 fails} -body {
    run_tool -bits_us $bits_us -h3_deep 1 -out [file join $scratch deeprange.spice]
} -match glob -result {1 *out of range*}

test h3-range {H3 at or below -1 fails} -body {
    csb_code::design 350 0 -1.5 25
} -returnCodes error -result {H3 must be above -1, not -1.5}

test h3-garbled {a garbled H3 fails} -body {
    csb_code::design 350 0 5o 25
} -returnCodes error -result {h3 '5o' is not a number}

file delete -force $scratch
cleanupTests
