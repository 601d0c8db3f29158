#!/usr/bin/env tclsh

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cpu_seconds 0.0
    variable boltzmann 1.380649e-23
    variable source_ohm 50.0        ;# real part of the source in series with a switch
    variable window {21e-9 26e-9}   ;# an LO period near the end of lo_phase
    # Noise parts as the model numbers them. The source is split by the LO
    # harmonic that converts it, a negative one being the image side.
    variable noise_parts {source 1 switch 2 network 3 amplifier 4}
    variable noise_harmonics {1 -1 3 -3 5 -5 7 -7}
    variable rx205_start 50e-9      ;# gain alone, settled from 50 ns
}

set here [file dirname [info script]]
source [file join $here table.tcl]
source [file join $here ron.tcl]
source [file join $here legs.tcl]
source [file join $here baseband.tcl]
source [file join $here wave.tcl]
source [file join $here runtime.tcl]

# RUN DECKS

# Deck body of a bench with every .include of a project file written in
# place, so that the run deck is read in $SIGNOFF_DIR alone
proc model::inline {path} {
    if {![file readable $path]} {
        error "no deck at $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            if {[file pathtype $name] ne "absolute"} {
                set name [file normalize [file join [file dirname $path] $name]]
            }
            lappend result "* from $name" {*}[inline $name]
        } else {
            lappend result $line
        }
    }
    return $result
}

# Run deck: the bench's title line, the corner's header and cells, and the
# rest of the bench
proc model::deck_of {path header netlist} {
    set body [inline $path]
    set lines [list [lindex $body 0] ".include $header" ".include $netlist"]
    lappend lines {*}[lrange $body 1 end]
    return [join $lines \n]
}

# Runs one child under /usr/bin/time, adds its CPU time and returns its
# output. A non-zero exit or an error line of ngspice fails the bench.
proc model::run {name directory command} {
    variable cpu_seconds
    lassign [runtime::timed [file join $directory $name.log] [file join $directory $name.time] $command] \
        status output seconds
    set cpu_seconds [expr {$cpu_seconds + $seconds}]
    if {$status} {
        error "$name failed: exit status $status\n[join [lrange [split $output \n] end-15 end] \n]"
    }
    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|ERROR)\y|[Ff]atal|Simulation interrupted|doAnalyses: TRAN:  Timestep too small} $line]} {
            error "$name failed: $line"
        }
    }
    return $output
}

# Text with the line old replaced by new, where old must stand exactly once
proc model::replace_line {text old new} {
    set lines [split $text \n]
    set found [lsearch -all -exact $lines $old]
    if {[llength $found] != 1} {
        error "the deck holds '$old' [llength $found] times, not once"
    }
    return [join [lreplace $lines $found $found $new] \n]
}

# Runs a bench deck, with lines replaced as {old new ..}
proc model::simulate {bench directory header netlist {replacements {}}} {
    variable root
    set deck [deck_of [file join $root benches $bench.sp] $header $netlist]
    foreach {old new} $replacements {
        set deck [replace_line $deck $old $new]
    }
    set path [file join $directory $bench.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    return [run $bench $directory [list ngspice -b $path]]
}

# PARSING

# Value printed by ngspice as "name = number"
proc model::printed {output name} {
    set pattern "(?n)^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$"
    if {![regexp $pattern $output -> value]} {
        error "no $name in the output"
    }
    if {![csb_code::is_number $value]} {
        error "$name '$value' is not a number"
    }
    return $value
}

# CB at 5 MHz from the voltage of the AC current through bi0, and Cac from
# the current through rf_in and the drop across it at 200 MHz, in pF
proc model::capacitors_pf {cb_table cac_table} {
    set pi [expr {acos(-1.0)}]
    set frequency [lindex [table::column $cb_table frequency] 0]
    set node [list [lindex [table::column $cb_table v(bi0).re] 0] [lindex [table::column $cb_table v(bi0).im] 0]]
    set impedance [complex::magnitude $node]
    if {$frequency <= 0 || $impedance == 0} {
        error "bi0 carries no tone"
    }
    set cb [expr {1e12 / (2.0 * $pi * $frequency * $impedance)}]

    set frequency [lindex [table::column $cac_table frequency] 0]
    set current [list [lindex [table::column $cac_table i(vtone).re] 0] [lindex [table::column $cac_table i(vtone).im] 0]]
    set drop [complex::subtract \
        [list [lindex [table::column $cac_table v(rf_in).re] 0] [lindex [table::column $cac_table v(rf_in).im] 0]] \
        [list [lindex [table::column $cac_table v(xcore.rf).re] 0] [lindex [table::column $cac_table v(xcore.rf).im] 0]]]
    if {$frequency <= 0 || [complex::magnitude $drop] == 0 || [complex::magnitude $current] == 0} {
        error "Cac carries no tone"
    }
    set cac [expr {1e12 * [complex::magnitude $current] / (2.0 * $pi * $frequency * [complex::magnitude $drop])}]
    return [list $cb $cac]
}

# Noise of the leg resistor in .noise over the thermal noise that its value
# predicts, through the noiseless reference of 62.5 kOhm
proc model::resistor_noise_ratio {r_leg vn_leg temp_c} {
    variable boltzmann
    if {$r_leg <= 0} {
        error "the leg resistor reads $r_leg Ohm"
    }
    set reference 62.5e3
    set expected [expr {sqrt(4.0 * $boltzmann * ($temp_c + 273.15) * $r_leg) * $reference / ($r_leg + $reference)}]
    return [expr {$vn_leg / $expected}]
}

# Network noise current at one bi node, A/rtHz. Where .noise leaves out part
# of the resistors' thermal noise (ratio below 1), the missing part of
# 4kT/R of every leg is added back.
proc model::network_noise {measured conductance temp_c ratio} {
    variable boltzmann
    if {$ratio < 0 || $ratio > 1.1} {
        error "resistor noise ratio $ratio is out of range"
    }
    set missing [expr {max(0.0, 1.0 - $ratio * $ratio) * 4.0 * $boltzmann * ($temp_c + 273.15) * $conductance}]
    return [expr {sqrt($measured * $measured + $missing)}]
}

# Differential output swing of each code's load: half the span of the DC
# transfer, in volts
proc model::swing_v {table column} {
    set values [table::column $table $column]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high <= 0 || $low >= 0} {
        error "the transfer $column does not cross zero"
    }
    return [expr {0.5 * ($high - $low)}]
}

# Sharpness p of the knee of Rapp's limiter y = u / (1 + |u / L|^2p)^(1 / 2p)
# on the DC transfer. Where the small-signal gain alone would reach the
# swing L, the limiter gives L 2^(-1 / 2p), so p follows from the transfer
# at that input, both signs averaged.
proc model::knee {table column} {
    set sweep [table::column $table v-sweep]
    set values [table::column $table $column]
    set limit [swing_v $table $column]
    if {[llength $sweep] < 3} {
        error "the transfer $column has fewer than three points"
    }
    set step [expr {[lindex $sweep 1] - [lindex $sweep 0]}]
    set gain [expr {([wave::at $sweep $values $step] - [wave::at $sweep $values [expr {-$step}]]) / (2.0 * $step)}]
    if {$gain <= 0} {
        error "the transfer $column has no gain at zero"
    }
    set input [expr {$limit / $gain}]
    set output [expr {0.5 * ([wave::at $sweep $values $input] - [wave::at $sweep $values [expr {-$input}]])}]
    if {$output <= 0 || $output >= $limit} {
        error "the transfer $column has no knee"
    }
    return [expr {log(2.0) / (2.0 * log($limit / $output))}]
}

# Effective on-time of the switches over T / N. Each gate waveform is turned
# into the conductance of the switch in series with the source, and its
# mean over one LO period is compared with a switch fully on for one slot.
proc model::on_fraction {gates switch vdd phases t0 t1} {
    set sweep [table::column $switch v-sweep]
    set conductance [table::column $switch g_switch]
    if {[llength $sweep] < 2} {
        error "the switch sweep has fewer than two points"
    }
    variable source_ohm
    set g_on [wave::at $sweep $conductance $vdd]
    if {$g_on <= 0} {
        error "the switch does not conduct at vdd"
    }
    set path_on [expr {1.0 / ($source_ohm + 1.0 / $g_on)}]
    set times [table::column $gates time]
    if {[lindex $times 0] > $t0 || [lindex $times end] < $t1} {
        error "the gate table does not cover [format %.3g $t0] to [format %.3g $t1] s"
    }
    set first [lindex $sweep 0]
    set step [expr {([lindex $sweep end] - $first) / ([llength $sweep] - 1)}]
    set last [expr {[llength $sweep] - 2}]
    set total 0.0
    for {set p 0} {$p < $phases} {incr p} {
        set path {}
        foreach v [table::column $gates v(xmixer.gate$p)] {
            set position [expr {min(max(($v - $first) / $step, 0.0), $last + 1.0)}]
            set i [expr {min(int($position), $last)}]
            set g [expr {[lindex $conductance $i] + ($position - $i) * ([lindex $conductance $i+1] - [lindex $conductance $i])}]
            lappend path [expr {$g > 0 ? 1.0 / ($source_ohm + 1.0 / $g) : 0.0}]
        }
        set total [expr {$total + [wave::mean $times $path $t0 $t1]}]
    }
    return [expr {$total / $path_on}]
}

# Worst error of the model gain against the four transistor outputs: the
# output whose gain lies farthest from the model's, as {error transistor}
proc model::worst_error {model_db transistor_dbs} {
    if {![llength $transistor_dbs]} {
        error "no transistor gains"
    }
    set worst {}
    foreach gain $transistor_dbs {
        if {![csb_code::is_number $gain]} {
            error "transistor gain '$gain' is not a number"
        }
        set error [expr {$model_db - $gain}]
        if {$worst eq {} || abs($error) > abs([lindex $worst 0])} {
            set worst [list $error $gain]
        }
    }
    return $worst
}

# PARAMETERS

# Runs the parameter benches and returns the model parameters as a dict of
# names and values in the model's units
proc model::parameters {directory header netlist temp_c vdd codes} {
    set result [dict create]

    simulate mixer_ron $directory $header $netlist
    dict set result RSW [ron::switch_ohm [table::read [file join $directory mixer_ron_dc.dat] 1]]
    dict set result CRF [expr {1e-12 * [ron::node_pf [table::read [file join $directory mixer_ron_ac.dat] 1]]}]

    variable window
    simulate lo_phase $directory $header $netlist
    simulate mixer_switch $directory $header $netlist
    dict set result ON_FRACTION [on_fraction [table::read [file join $directory lo_phase.dat]] \
        [table::read [file join $directory mixer_switch.dat]] $vdd 8 {*}$window]

    simulate mixer_caps $directory $header $netlist
    lassign [capacitors_pf [table::read [file join $directory mixer_caps_cb.dat] 1] \
                           [table::read [file join $directory mixer_caps_cac.dat] 1]] cb cac
    dict set result CB [expr {1e-12 * $cb}]
    dict set result CAC [expr {1e-12 * $cac}]

    set output [simulate amp_gain $directory $header $netlist]
    dict set result A_H3_1 [printed $output a_h3_1]
    dict set result A_H3_5 [printed $output a_h3_5]
    dict set result A_DEEP [printed $output a_deep]
    dict set result LAG_H3_1_DEG [printed $output lag_h3_1_deg]
    dict set result LAG_H3_5_DEG [printed $output lag_h3_5_deg]
    dict set result LAG_DEEP_DEG [printed $output lag_deep_deg]

    simulate csb_legs $directory $header $netlist
    set shared [legs::shared_bits]
    for {set bit 0} {$bit < [csb_code::bit_count]} {incr bit} {
        set table [table::read [file join $directory csb_legs_b$bit.dat] 1]
        set g [legs::conductance_us $table [expr {$bit in $shared ? 2 : 1}]]
        dict set result G_B$bit [expr {1e-6 * $g}]
    }
    set bits [lmap bit [lsort -integer [lmap name [dict keys $result G_B*] {string range $name 3 end}]] {dict get $result G_B$bit}]
    csb_code::check_bits $bits

    set output [simulate amp_noise $directory $header $netlist]
    dict set result VN [expr {1e-9 * [printed $output vn_nv]}]

    set output [simulate res_noise $directory $header $netlist]
    set ratio [resistor_noise_ratio [printed $output r_leg] [printed $output vn_leg] $temp_c]
    dict set result resistor_noise_ratio $ratio

    set output [simulate csb_noise $directory $header $netlist]
    foreach name {h3_1 h3_5} code [lrange $codes 0 1] {
        set conductance [csb_code::conductance_of $code $bits]
        dict set result IN_NET_[string toupper $name] \
            [network_noise [expr {1e-12 * [printed $output in_${name}_pa]}] $conductance $temp_c $ratio]
    }

    simulate amp_swing $directory $header $netlist
    set table [table::read [file join $directory amp_swing.dat]]
    dict set result SWING_H3_1 [swing_v $table out_h3_1]
    dict set result SWING_H3_5 [swing_v $table out_h3_5]
    dict set result KNEE_H3_1 [knee $table out_h3_1]
    dict set result KNEE_H3_5 [knee $table out_h3_5]
    dict set result swing_deep_v [swing_v $table out_deep]
    dict set result swing_deep_ratio [expr {[dict get $result swing_deep_v] / [dict get $result SWING_H3_5]}]

    dict set result TEMP_C $temp_c
    return $result
}

# MODEL IN ICARUS

# NOISE BREAKDOWN

# Calls of the breakdown, each the share of one part in the noise at one
# output pair
proc model::noise_calls {f_rf} {
    variable noise_parts
    variable noise_harmonics
    set calls {}
    foreach m $noise_harmonics {
        lappend calls [list [noise_name $m] noise_share "$f_rf, [dict get $noise_parts source], $m"]
    }
    dict for {part number} $noise_parts {
        lappend calls [list share_$part noise_share "$f_rf, $number, 0"]
    }
    return $calls
}

proc model::noise_name {m} {
    return [expr {$m < 0 ? "share_source_image_h[expr {-$m}]" : "share_source_h$m"}]
}

# Percent lines of the breakdown from the Icarus output of model index. The
# four parts must add up to the whole.
proc model::noise_report {output index} {
    variable noise_parts
    variable noise_harmonics
    set sum 0.0
    dict for {part number} $noise_parts {
        set share($part) [printed $output share_${part}_$index]
        if {$share($part) < 0.0 || $share($part) > 1.0} {
            error "noise share of the $part $share($part) is out of range"
        }
        set sum [expr {$sum + $share($part)}]
    }
    if {abs($sum - 1.0) > 1e-6} {
        error [format "noise shares add up to %.4f" $sum]
    }
    set lines {}
    set listed 0.0
    foreach m $noise_harmonics {
        set value [printed $output [noise_name $m]_$index]
        set listed [expr {$listed + $value}]
        lappend lines [format "noise_%s_pct = %.4f" [string range [noise_name $m] 6 end] [expr {100.0 * $value}]]
    }
    if {$listed > $share(source) + 1e-9} {
        error "source harmonics add up to more than the source"
    }
    lappend lines [format "noise_source_higher_pct = %.4f" [expr {100.0 * ($share(source) - $listed)}]]
    foreach part {switch network amplifier} {
        lappend lines [format "noise_%s_pct = %.4f" $part [expr {100.0 * $share($part)}]]
    }
    return $lines
}

# Testbench around the model with the measured parameters, printing the
# named functions of each code at each frequency
proc model::testbench {parameters codes calls} {
    set overrides {}
    dict for {name value} $parameters {
        if {[string toupper $name] eq $name} {
            lappend overrides [format ".%s(%s)" $name $value]
        }
    }
    set lines [list "module model_bench;"]
    set index 0
    foreach code $codes {
        lappend lines "  logic \[14:0\] code$index = 15'd$code;"
        lappend lines "  easel_octet_model #([join $overrides {, }]) model$index (.code(code$index));"
        incr index
    }
    lappend lines "  initial begin" "    #1;"
    set index 0
    foreach code $codes {
        foreach call $calls {
            lassign $call name function argument
            lappend lines "    \$display(\"${name}_$index = %.9e\", model$index.$function\($argument\));"
        }
        incr index
    }
    lappend lines "    \$finish;" "  end" "endmodule"
    return [join $lines \n]
}

proc model::icarus {directory parameters codes calls} {
    variable root
    set bench [file join $directory model_bench.sv]
    set handle [open $bench w]
    puts $handle [testbench $parameters $codes $calls]
    close $handle
    set binary [file join $directory model_bench.vvp]
    run iverilog $directory [list iverilog -g2012 -o $binary [file join $root model easel_octet_model.sv] $bench]
    return [run vvp $directory [list vvp -n $binary]]
}

# COMMAND LINE

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "$name is not set; the model bench runs under signoff"
    }
    return $::env($name)
}

proc model::codes {} {
    variable root
    set handle [open [file join $root spice csb_codes.spice] r]
    set text [read $handle]
    close $handle
    foreach name {code_h3_1 code_h3_5 code_deep} {
        if {![regexp "\\.param $name = (\\d+)" $text -> value]} {
            error "no $name in spice/csb_codes.spice"
        }
        lappend result $value
    }
    return $result
}

# Parameters as printed figures, in the units of the block benches
proc model::report {parameters} {
    set lines {}
    dict for {name value} $parameters {
        switch -glob -- $name {
            RSW {lappend lines [format "rsw_ohm = %.4f" $value]}
            CRF - CB - CAC {lappend lines [format "%s_pf = %.4f" [string tolower $name] [expr {1e12 * $value}]]}
            G_B* {lappend lines [format "g_b%s_us = %.4f" [string range $name 3 end] [expr {1e6 * $value}]]}
            VN {lappend lines [format "vn_nv = %.4f" [expr {1e9 * $value}]]}
            IN_NET_* {lappend lines [format "%s_pa = %.4f" [string tolower [string range $name 3 end]] [expr {1e12 * $value}]]}
            SWING_* {lappend lines [format "%s_v = %.4f" [string tolower $name] $value]}
            TEMP_C - CODE_* {}
            default {lappend lines [format "%s = %.4f" [string tolower $name] $value]}
        }
    }
    return $lines
}

proc model::main {arguments} {
    variable cpu_seconds
    set parameters_only [expr {$arguments eq "-parameters"}]
    if {!$parameters_only && [llength $arguments]} {
        error "usage: model.tcl ?-parameters?"
    }
    set directory [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set temp_c [environment SIGNOFF_TEMP]

    # ngspice reads .spiceinit from the folder it starts in
    set handle [open [file join $directory .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $handle
    cd $directory

    lassign [codes] code1 code5 code_deep
    set parameters [parameters $directory $header $netlist $temp_c [environment SIGNOFF_VDD] \
        [list $code1 $code5 $code_deep]]
    dict set parameters CODE_H3_1 $code1
    dict set parameters CODE_H3_5 $code5
    dict set parameters CODE_DEEP $code_deep
    foreach line [report $parameters] {
        puts $line
    }
    set handle [open [file join $directory model_parameters.txt] w]
    dict for {name value} $parameters {
        puts $handle "$name $value"
    }
    close $handle

    if {!$parameters_only} {
        # The model row reads gain alone, which is settled from 50 ns, so rx205
        # runs here with a window that starts there (settling notes).
        variable rx205_start
        simulate rx205 $directory $header $netlist {{tran 50p 327n 123n} {tran 50p 252n 48n}}
        set baseband::start $rx205_start
        set table [baseband::read_table [file join $directory rx205.dat]]
        set transistor [baseband::gains_db $table]
        set transistor_s11 [baseband::s11_db $table 205e6]

        set output [icarus $directory $parameters [list $code1] \
            [list {gain gain_db 205e6} {nf nf_db 205e6} {nf_polyphase nf_polyphase_db 205e6} {s11 s11_db 205e6} \
                 {*}[noise_calls 205e6]]]
        set model_db [printed $output gain_0]
        lassign [worst_error $model_db $transistor] error worst
        puts [format "gain_db = %.4f" $model_db]
        puts [format "transistor_gain_db = %.4f" $worst]
        puts [format "gain_error_db = %.4f" [expr {abs($error)}]]
        puts [format "gain_error_signed_db = %.4f" $error]
        puts [format "s11_db = %.4f" [printed $output s11_0]]
        puts [format "transistor_s11_db = %.4f" $transistor_s11]
        # Both noise figures are estimates from .noise through the model
        puts [format "nf_polyphase_db = %.4f" [printed $output nf_polyphase_0]]
        puts [format "nf_db = %.4f" [printed $output nf_0]]
        foreach line [noise_report $output 0] {
            puts $line
        }

        set output [icarus $directory $parameters [list $code1 $code5 $code_deep] {{gain gain_db 605e6}}]
        puts [format "rejection_h3_5_db = %.4f" [expr {[printed $output gain_0] - [printed $output gain_1]}]]
        puts [format "rejection_deep_db = %.4f" [expr {[printed $output gain_0] - [printed $output gain_2]}]]
    }
    puts [format "Total CPU time (seconds) = %.2f" $cpu_seconds]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {model::main $argv} message]} {
        puts stderr "model: $message"
        puts [format "Total CPU time (seconds) = %.2f" $model::cpu_seconds]
        exit 1
    }
}
