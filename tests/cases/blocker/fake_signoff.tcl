# Stands in for signoff sim in tests/blocker.test. Writes a run of
# rx_blocker whose drop is 10^((level + 18) / 4) dB, so the 1 dB point is
# -18 dBm, with the 5 MHz amplitudes scaled by sel + 1.
lassign $argv corner sel level folder
set pi [expr {acos(-1.0)}]
set drop [expr {$level < -30 ? 0.0 : 10.0 ** (($level + 18.0) / 4.0)}]
set amplitude [expr {0.2 * ($sel + 1) * 10.0 ** (-$drop / 20.0)}]
set emf [expr {2.0 * sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** ($level / 10.0))}]
set path [file join $folder spec rx_blocker ${corner}_run]
file mkdir $path
set handle [open [file join $path rx_blocker.dat] w]
puts $handle "time v(src) v(bb_p0) v(bb_p1) v(bb_p2) v(bb_p3) v(bb_n0) v(bb_n1) v(bb_n2) v(bb_n3) v(xdut.bi0) v(xdut.bi4) v(xdut.xcore.rf)"
for {set i 0} {$i <= 6040} {incr i} {
    set t [expr {121e-9 + $i * 67e-12}]
    set line [format "%.12e %.9e" $t [expr {10e-3 * cos(2 * $pi * 205e6 * $t) + $emf * cos(2 * $pi * 607.5e6 * $t)}]]
    set p {}
    set n {}
    foreach j {0 1 2 3} {
        set v [expr {$amplitude * cos(2 * $pi * 5e6 * $t + $j * $pi / 4)}]
        lappend p [expr {0.45 + $v / 2}]
        lappend n [expr {0.45 - $v / 2}]
    }
    foreach v [concat $p $n {0.45 0.45 0.45}] {
        append line [format " %.9e" $v]
    }
    puts $handle $line
}
close $handle
puts "rx_blocker $corner blocker_dbm=$level sel=$sel: wanted_db=1"
