package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. tools loopgain.tcl]

set scratch [file join [file dirname [file normalize [info script]]] .. build tests loopgain_cases]
file mkdir $scratch
set pi [expr {acos(-1.0)}]

# TWO-POLE LOOP

# T = t0 / ((1 + s/p1)(1 + s/p2)), poles in Hz
proc two_pole {t0 p1 p2 f} {
    set a [list 1.0 [expr {$f / $p1}]]
    set b [list 1.0 [expr {$f / $p2}]]
    return [complex::divide [list $t0 0.0] [complex::multiply $a $b]]
}

proc two_pole_margin {t0 p1 p2} {
    set a [expr {1.0 / ($p1 * $p1 * $p2 * $p2)}]
    set b [expr {1.0 / ($p1 * $p1) + 1.0 / ($p2 * $p2)}]
    set c [expr {1.0 - $t0 * $t0}]
    set u [expr {(-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a)}]
    set f [expr {sqrt($u)}]
    return [expr {180.0 - (atan($f / $p1) + atan($f / $p2)) * 180.0 / $::pi}]
}

proc sweep {} {
    set result {}
    for {set i 0} {$i <= 160} {incr i} {
        lappend result [expr {1e3 * pow(10.0, $i / 20.0)}]
    }
    return $result
}

# Probe tables of an amplifier e = -G v(f) behind Ro, loaded by ZL = R || C:
# then Tv = G + Ro/ZL and Ti = (1 + G) ZL / Ro, and the true loop gain is
# G ZL / (ZL + Ro).
proc write_probe_tables {stem t0 p1 p2 ro rl cl} {
    set voltage [open ${stem}_v.dat w]
    set current [open ${stem}_i.dat w]
    puts $voltage "frequency ret ret fwd fwd"
    puts $current "frequency probe probe"
    foreach f [sweep] {
        set g [two_pole $t0 $p1 $p2 $f]
        set admittance [list [expr {1.0 / $rl}] [expr {2 * $::pi * $f * $cl}]]
        set zl [complex::divide {1.0 0.0} $admittance]
        # Voltage injection: v(f) = 1, v(r) = -Tv
        set tv [complex::add $g [complex::divide [list $ro 0.0] $zl]]
        puts $voltage [format "%.9e %.9e %.9e 1.0 0.0" $f [expr {-[lindex $tv 0]}] [expr {-[lindex $tv 1]}]]
        # Current injection: i(vp) = Ti / (1 + Ti)
        set ti [complex::divide [complex::multiply [complex::add {1.0 0.0} $g] $zl] [list $ro 0.0]]
        set probe [complex::divide $ti [complex::add {1.0 0.0} $ti]]
        puts $current [format "%.9e %.9e %.9e" $f {*}$probe]
    }
    close $voltage
    close $current
}

# KNOWN ANSWERS

test combine-recovers-loop {the probe tables of a loaded amplifier give G ZL / (ZL + Ro)} -body {
    set stem [file join $scratch loaded]
    write_probe_tables $stem 100.0 1e6 1e8 500.0 1500.0 0.0
    lassign [loopgain::mode ${stem}_v.dat ${stem}_i.dat] frequencies gains
    set low [lindex $gains 0]
    format %.3f [expr {hypot([lindex $low 0], [lindex $low 1])}]
} -result 75.000

test margin-two-pole {a two-pole loop gives its closed-form margin} -body {
    set expected [two_pole_margin 100.0 1e6 1e8]
    set frequencies [sweep]
    set gains [lmap f $frequencies {two_pole 100.0 1e6 1e8 $f}]
    expr {abs([loopgain::margin $frequencies $gains] - $expected) < 0.3}
} -result 1

test margin-double-gain {doubling the gain lowers the margin by more than 5 degrees} -body {
    set frequencies [sweep]
    set once [loopgain::margin $frequencies [lmap f $frequencies {two_pole 100.0 1e6 1e8 $f}]]
    set twice [loopgain::margin $frequencies [lmap f $frequencies {two_pole 200.0 1e6 1e8 $f}]]
    list [expr {$once - $twice > 5.0}] [expr {abs($twice - [two_pole_margin 200.0 1e6 1e8]) < 0.3}]
} -result {1 1}

test margin-through-probes {margin from probe tables matches the loop it was made from} -body {
    set stem [file join $scratch probes]
    write_probe_tables $stem 100.0 1e6 1e8 500.0 1500.0 1e-15
    lassign [loopgain::mode ${stem}_v.dat ${stem}_i.dat] frequencies gains
    set direct [lmap f $frequencies {
        set g [two_pole 100.0 1e6 1e8 $f]
        set zl [complex::divide {1.0 0.0} [list [expr {1.0 / 1500.0}] [expr {2 * $::pi * $f * 1e-15}]]]
        complex::divide [complex::multiply $g $zl] [complex::add $zl {500.0 0.0}]
    }]
    expr {abs([loopgain::margin $frequencies $gains] - [loopgain::margin $frequencies $direct]) < 0.01}
} -result 1

test margin-below-unity {a loop that never reaches 0 dB counts as 180 degrees} -body {
    set frequencies [sweep]
    loopgain::margin $frequencies [lmap f $frequencies {two_pole 0.5 1e6 1e8 $f}]
} -result 180.0

# WORST OF SEVERAL CROSSINGS, BOTH ORDERS

proc polar {magnitude degrees} {
    set radians [expr {$degrees * $::pi / 180.0}]
    return [list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
}

test margin-worst-later {the second of two crossings sets the margin when it is worse} -body {
    set gains [list [polar 10 0] [polar 2 -60] [polar 0.5 -100] [polar 2 -120] [polar 0.5 -150] [polar 0.1 -170]]
    format %.1f [loopgain::margin {1 2 3 4 5 6} $gains]
} -result 45.0

test margin-worst-earlier {the first of two crossings sets the margin when it is worse} -body {
    set gains [list [polar 10 0] [polar 2 -140] [polar 0.5 -160] [polar 2 -90] [polar 0.5 -70] [polar 0.1 -80]]
    format %.1f [loopgain::margin {1 2 3 4 5 6} $gains]
} -result 30.0

# BROKEN INPUTS

test positive-feedback {a loop that is positive feedback at DC fails} -body {
    set frequencies [sweep]
    loopgain::margin $frequencies [lmap f $frequencies {two_pole -100.0 1e6 1e8 $f}]
} -returnCodes error -match glob -result {*not negative feedback}

test unfinished-sweep {a sweep that ends above 0 dB fails} -body {
    set frequencies [lrange [sweep] 0 40]
    loopgain::margin $frequencies [lmap f $frequencies {two_pole 100.0 1e6 1e8 $f}]
} -returnCodes error -match glob -result {*top of the sweep}

test missing-table {a missing probe table fails} -body {
    loopgain::mode [file join $scratch none_v.dat] [file join $scratch none_i.dat]
} -returnCodes error -match glob -result {no table at*}

test garbled-table {a garbled probe table fails} -body {
    set stem [file join $scratch garbled]
    write_probe_tables $stem 100.0 1e6 1e8 500.0 1500.0 0.0
    set handle [open ${stem}_i.dat a]
    puts $handle "1e12 nan?x 0.0"
    close $handle
    loopgain::mode ${stem}_v.dat ${stem}_i.dat
} -returnCodes error -match glob -result {*is not a number}

test missing-mode {the command fails when a mode's tables are missing} -body {
    exec tclsh [file join [file dirname [info script]] .. tools loopgain.tcl] $scratch
} -returnCodes error -match glob -result {*no table at*}

# BODE

test bode-known {magnitude in dB and phase of each point} -body {
    lassign [loopgain::bode {{0.0 -10.0} {0.1 0.0}}] decibels phases
    list [lmap d $decibels {format %.3f $d}] [lmap p $phases {format %.1f $p}]
} -result {{20.000 -20.000} {-90.0 0.0}}

test bode-unwrap {the phase runs on past -180 degrees instead of jumping to +170} -body {
    set pi [expr {acos(-1.0)}]
    set gains [lmap degrees {-170 -180.5 -190} {list [expr {cos($degrees * $pi / 180)}] [expr {sin($degrees * $pi / 180)}]}]
    lmap p [lindex [loopgain::bode $gains] 1] {format %.1f $p}
} -result {-170.0 -180.5 -190.0}

test bode-zero {a zero gain fails} -body {
    loopgain::bode {{1.0 0.0} {0.0 0.0}}
} -returnCodes error -result {loop gain is zero at a sweep point}

cleanupTests
