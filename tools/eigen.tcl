#!/usr/bin/env tclsh

namespace eval eigen {
    variable pi [expr {acos(-1.0)}]
}

set here [file dirname [info script]]
source [file join $here table.tcl]
source [file join $here complex.tcl]

# Eigen-admittance Y_B,k in siemens as {re im}: the DFT projection of the
# currents i(vsense_p) over that of the node voltages v(bx_p), so that a
# mismatch sample that leaks into other modes is not counted
proc eigen::admittance {table k} {
    variable pi
    set current {0.0 0.0}
    set voltage {0.0 0.0}
    set size 0.0
    for {set p 0} {$p < 8} {incr p} {
        set angle [expr {-$k * $p * $pi / 4.0}]
        set weight [list [expr {cos($angle)}] [expr {sin($angle)}]]
        set i [list [lindex [table::column $table i(vsense$p).re] 0] [lindex [table::column $table i(vsense$p).im] 0]]
        set v [list [lindex [table::column $table v(bx$p).re] 0] [lindex [table::column $table v(bx$p).im] 0]]
        set current [complex::add $current [complex::multiply $i $weight]]
        set voltage [complex::add $voltage [complex::multiply $v $weight]]
        set size [expr {$size + [complex::magnitude $v]}]
    }
    if {[complex::magnitude $voltage] <= 1e-6 * $size} {
        error "the nodes carry no mode $k"
    }
    return [complex::divide $current $voltage]
}

# -1 for an inductive Y_B,1, 1 for a capacitive one, 0 for none
proc eigen::sign {y} {
    set im [lindex $y 1]
    if {$im < 0} {
        return -1
    }
    if {$im > 0} {
        return 1
    }
    return 0
}

# Figures as name value pairs, in the order printed, from the tables of mode 1
# and mode 3 under the H3 = 5 code and of mode 1 under the sign-check code.
# h3_ratio is Re(Y_B,3) / Re(Y_B,1), the H3 of the code equations, and
# h3_magnitude the magnitude of Y_B,3 / Y_B,1, printed for information.
proc eigen::figures {mode1 mode3 sign_check} {
    lassign [admittance $mode1 1] re1 im1
    lassign [admittance $mode3 3] re3 im3
    set check [admittance $sign_check 1]
    if {$re1 == 0} {
        error "Re(Y_B,1) is zero"
    }
    return [list \
        yb1_re_ms [expr {1e3 * $re1}] yb1_im_ms [expr {1e3 * $im1}] \
        yb3_re_ms [expr {1e3 * $re3}] yb3_im_ms [expr {1e3 * $im3}] \
        h3_ratio [expr {$re3 / $re1}] \
        h3_magnitude [complex::magnitude [complex::divide [list $re3 $im3] [list $re1 $im1]]] \
        sign_yb1_im_ms [expr {1e3 * [lindex $check 1]}] \
        sign_im_yb1 [sign $check]]
}

# COMMAND LINE

# Tables from ngspice wrdata (wr_singlescale, wr_vecnames) of one AC point,
# by default from $SIGNOFF_DIR: csb_ac_h3_5_k1.dat, csb_ac_h3_5_k3.dat and
# csb_ac_sign_k1.dat
proc eigen::main {arguments} {
    set files $arguments
    if {![llength $files] && [info exists ::env(SIGNOFF_DIR)]} {
        foreach name {h3_5_k1 h3_5_k3 sign_k1} {
            lappend files [file join $::env(SIGNOFF_DIR) csb_ac_$name.dat]
        }
    }
    if {[llength $files] != 3} {
        error "usage: eigen.tcl ?MODE1_H3_5 MODE3_H3_5 MODE1_SIGN_CHECK?"
    }
    set tables [lmap path $files {table::read $path 1}]
    foreach {name value} [figures {*}$tables] {
        if {$name eq "sign_im_yb1"} {
            puts [format "%s = %d" $name $value]
        } else {
            puts [format "%s = %.6g" $name $value]
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {eigen::main $argv} message]} {
        puts stderr "eigen: $message"
        exit 1
    }
}
