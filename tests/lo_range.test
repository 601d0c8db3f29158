package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools lo_range.tcl]

set cases [file join $here cases lo_range]
set scratch [file join $here .. build tests lo_range_cases]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    return [file join $::cases $name]
}

proc rows_of_case {} {
    return [lo_range::rows [lo_range::read_text [case rows.toml]] {rx205 rx605 lo_phase lo_startup}]
}

proc row_named {name} {
    foreach row [rows_of_case] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name"
}

# FIGURES

test figures-known {every printed figure is read, a repeated one as a list} -body {
    set figures [lo_range::read_figures [case lo_phase_post.log]]
    list [dict get $figures skew_ps] [dict get $figures duty_pct] [dict get $figures overlap_ps]
} -result {1.8462 {50.4701 49.6122} -25.3835}

test figures-bench {the figures of rx205 that the note needs} -body {
    set figures [lo_range::bench_figures rx205 [case rx205_post.log]]
    list [dict keys $figures] [dict get $figures s11_db]
} -result {{gain_db s11_db sequence_error_deg power_mw hd2_dbc hd3_dbc} -24.4624}

test figures-garbled {a garbled figure fails with its line} -body {
    lo_range::read_figures [case rx205_garbled.log]
} -returnCodes error -match glob -result {*rx205_garbled.log line 2: unreadable figure 's11_db = -24.4x24'}

test figures-missing {a post log without S11 fails} -body {
    lo_range::bench_figures rx205 [case rx205_no_s11.log]
} -returnCodes error -match glob -result {*rx205_no_s11.log has no s11_db}

test figures-absent-file {a missing post log fails} -body {
    lo_range::read_figures [case no_such_post.log]
} -returnCodes error -match glob -result {no file at *}

test figures-empty {an empty post log fails} -body {
    set path [file join $scratch empty.log]
    close [open $path w]
    lo_range::read_figures $path
} -returnCodes error -match glob -result {*holds no figures}

# ROWS

test rows-known {rows on the benches with their limits and corners} -body {
    lmap row [rows_of_case] {
        list [dict get $row name] [dict get $row bench] [dict get $row figure] \
            [dict get $row min] [dict get $row max] [dict get $row corners]
    }
} -result {{s11 rx205 s11_db {} -10 {}} {power rx205 power_mw {} 28 tt} {clock_duty lo_phase duty_pct 47 53 {}} {startup lo_startup pulses 1 1 {}}}

test rows-garbled-limit {a limit that is not a number fails} -body {
    lo_range::rows "\[\[spec\]\]\nname = \"s11\"\nfigure = \"rx205.s11_db\"\nmax = -1O\n" {rx205}
} -returnCodes error -result {row s11: max '-1O' is not a number}

test rows-no-limit {a row without a limit fails} -body {
    lo_range::rows "\[\[spec\]\]\nname = \"s11\"\nfigure = \"rx205.s11_db\"\n" {rx205}
} -returnCodes error -result {row s11 has no limit}

# JUDGEMENT

test judge-max-edge {S11 at exactly -10 dB holds, 0.01 dB above fails} -body {
    set row [row_named s11]
    list [lo_range::judge $row {-10.0}] [lo_range::judge $row {-9.99}]
} -result {{-10.0 1} {-9.99 0}}

test judge-max-both-orders {the worst S11 is found first or last} -body {
    set row [row_named s11]
    list [lo_range::judge $row {-9.5 -24.4}] [lo_range::judge $row {-24.4 -9.5}] [lo_range::judge $row {-12 -24.4}]
} -result {{-9.5 0} {-9.5 0} {-12 1}}

test judge-min-both-orders {the least gain is found first or last} -body {
    set row [dict create name gain figure gain_db min 20 max {} corners {}]
    list [lo_range::judge $row {19.5 32.7}] [lo_range::judge $row {32.7 19.5}] [lo_range::judge $row {20 32.7}]
} -result {{19.5 0} {19.5 0} {20 1}}

test judge-window {a duty near the top of 47 to 53 % is the worst, below 47 % fails} -body {
    set row [row_named clock_duty]
    list [lo_range::judge $row {49 52.5}] [lo_range::judge $row {52.5 49}] \
         [lo_range::judge $row {46.9 50}] [lo_range::judge $row {50 53.2}]
} -result {{52.5 1} {52.5 1} {46.9 0} {53.2 0}}

test judge-exact {two pulses after one start-up case fail the row of exactly 1} -body {
    set row [row_named startup]
    list [lo_range::judge $row {1 1 1}] [lo_range::judge $row {1 2 1}] [lo_range::judge $row {0 1}]
} -result {{1 1} {2 0} {0 0}}

test judge-garbled {a value that is not a number fails} -body {
    lo_range::judge [row_named s11] {-24.4 nan}
} -returnCodes error -result {row s11: 'nan' is not a number}

test judge-none {a row with no value fails rather than passing} -body {
    lo_range::judge [row_named s11] {}
} -returnCodes error -result {row s11: no value of s11_db}

test applies-corners {a row stated at tt alone is judged there alone} -body {
    list [lo_range::applies [row_named power] tt] [lo_range::applies [row_named power] ss_hot] \
         [lo_range::applies [row_named s11] ff_cold]
} -result {1 0 1}

test limit-texts {limits read as in the note} -body {
    lmap name {s11 clock_duty startup} {lo_range::limit_text [row_named $name]}
} -result {{at most -10} {47 to 53} {exactly 1}}

# RUN FOLDERS

# A finished run in the scratch tree, with the post log given and the
# summary line that signoff prints
proc make_run {bench corner clock_mhz post {summary 1}} {
    set folder [lo_range::run_folder $bench $corner $clock_mhz]
    set name [lo_range::bench_name $bench]
    set point [file join $folder spec $name ${corner}_f_lo_[expr {$clock_mhz * 250000.0}]]
    file mkdir $point
    file copy -force $post [file join $point post.log]
    lo_range::write_text $folder.log [expr {$summary ? "$name $corner f_lo=1: gain_db=32.7\n" : "ngspice: error\n"}]
    lo_range::write_text $folder.commit "abc1234\n"
    lo_range::write_text $folder.seconds "412.0\n"
}

proc make_tree {tree {changes {}}} {
    set lo_range::root [file join $::scratch $tree]
    foreach clock_mhz {720 880} {
        foreach corner $lo_range::corners {
            foreach bench {rx205 rx605 lo_phase lo_startup} {
                set post [case ${bench}_post.log]
                if {[dict exists $changes $bench,$corner,$clock_mhz]} {
                    set post [dict get $changes $bench,$corner,$clock_mhz]
                }
                if {$post ne "none"} {
                    make_run $bench $corner $clock_mhz $post
                }
            }
        }
    }
}

proc variant {name from old new} {
    set text [string map [list $old $new] [lo_range::read_text [case $from]]]
    set path [file join $::scratch $name]
    lo_range::write_text $path $text
    return $path
}

set saved_root $lo_range::root

test finished-known {a finished run gives its post log} -body {
    make_tree good
    file tail [lo_range::finished_log lo_phase ss_cold 880]
} -result post.log

test finished-no-commit {a run without its commit record never finished} -body {
    make_tree unfinished
    file delete [lo_range::run_folder rx605 tt 720].commit
    lo_range::finished_log rx605 tt 720
} -returnCodes error -match glob -result {rx605 at tt, clk_in 720 MHz did not finish: no *.commit}

test finished-voided {a run whose output has no figures fails} -body {
    make_tree voided
    make_run rx205 ss_hot 880 [case rx205_post.log] 0
    lo_range::finished_log rx205 ss_hot 880
} -returnCodes error -match glob -result {rx205 at ss_hot, clk_in 880 MHz printed no figures*}

test edge-holds {every row holds at both edges of the good tree} -body {
    make_tree good
    set results [lo_range::collect_results {720 880} [rows_of_case]]
    list [lo_range::edge_verdict $results 720] [lo_range::edge_verdict $results 880] \
         [dict get $results 720 tt rx205 verdicts power] [dict exists $results 720 ss_hot rx205 verdicts power]
} -result {{1 {}} {1 {}} {21.6100 1} 0}

test edge-fails-on-one-corner {S11 of -9.5 dB at ff_cold fails the top edge alone} -body {
    make_tree poor_s11 [dict create rx205,ff_cold,880 [variant poor_s11.log rx205_post.log {s11_db = -24.4624} {s11_db = -9.5000}]]
    set results [lo_range::collect_results {720 880} [rows_of_case]]
    list [lo_range::edge_verdict $results 720] [lo_range::edge_verdict $results 880]
} -result {{1 {}} {0 {{row s11 fails at ff_cold with -9.5000}}}}

test edge-fails-on-duty {a duty of 46.5 % at ss_cold fails the bottom edge} -body {
    make_tree poor_duty [dict create lo_phase,ss_cold,720 [variant poor_duty.log lo_phase_post.log {duty_pct = 49.6122} {duty_pct = 46.5}]]
    set results [lo_range::collect_results {720 880} [rows_of_case]]
    lindex [lo_range::edge_verdict $results 720] 1
} -result {{row clock_duty fails at ss_cold with 46.5}}

test edge-missing-run {a run that is missing fails its edge} -body {
    make_tree missing [dict create rx605,ss_hot,720 none]
    set results [lo_range::collect_results {720 880} [rows_of_case]]
    lassign [lo_range::edge_verdict $results 720] pass reasons
    list $pass [string match {*rx605 at ss_hot, clk_in 720 MHz did not finish*} [lindex $reasons 0]] \
         [lindex [lo_range::edge_verdict $results 880] 0]
} -result {0 1 1}

test edge-garbled-run {a run whose post log is garbled fails its edge} -body {
    make_tree garbled [dict create rx205,tt,880 [case rx205_garbled.log]]
    set results [lo_range::collect_results {720 880} [rows_of_case]]
    lassign [lo_range::edge_verdict $results 880] pass reasons
    list $pass [string match {*line 2: unreadable figure*} [lindex $reasons 0]]
} -result {0 1}

# NOTE

test report-range {a range that holds is given in clk_in, LO and RF} -body {
    make_tree good
    lassign [lo_range::report_text [lo_range::collect_results {720 880} [rows_of_case]] {720 880} [rows_of_case]] text holds
    list $holds [regexp -inline -line {^\| clk_in frequency .*$} $text] [regexp -inline -line {^\| LO frequency .*$} $text] \
        [regexp -inline -line {^\| RF input frequency .*$} $text] [regexp -all -inline -line {^\| s11 \| .*$} $text]
} -result {1 {{| clk_in frequency | 720 | 880 | MHz |}} {{| LO frequency | 180 | 220 | MHz |}} {{| RF input frequency (LO + 5 MHz) | 185 | 225 | MHz |}} {{| s11 | rx205.s11_db | at most -10 | -24.46 | -24.46 | -24.46 | -24.46 |} {| s11 | rx205.s11_db | at most -10 | -24.46 | -24.46 | -24.46 | -24.46 |}}}

test report-no-range {a failing edge gives no range and names the row} -body {
    make_tree poor_s11 [dict create rx205,ff_cold,880 [variant poor_s11.log rx205_post.log {s11_db = -24.4624} {s11_db = -9.5000}]]
    lassign [lo_range::report_text [lo_range::collect_results {720 880} [rows_of_case]] {720 880} [rows_of_case]] text holds
    list $holds [regexp -all {clk_in frequency \|} $text] [regexp -inline -line {^- clk_in 880 MHz: .*$} $text] \
        [regexp -inline -line {^\| s11 \| .*-9.5 \(fails\) \|$} $text]
} -result {0 0 {{- clk_in 880 MHz: row s11 fails at ff_cold with -9.5000}} {{| s11 | rx205.s11_db | at most -10 | -24.46 | -24.46 | -24.46 | -9.5 (fails) |}}}

test data-lines {one line of transistor points a corner and edge} -body {
    make_tree good
    set lines [split [string trim [lo_range::data_text [lo_range::collect_results {720 880} [rows_of_case]] {720 880} abc1234]] \n]
    list [llength $lines] [lindex $lines 2] [lindex $lines end]
} -result {10 {tt 720 180 -24.4624 -20.8100 32.7419 31.9200 8.6270 10.5600} {ff_cold 880 220 -24.4624 -20.8100 32.7419 31.9200 8.6270 10.5600}}

test run-times-recorded {the run-times sentence gives the runs at a time of the last run, 4 or 2} -body {
    make_tree times
    set path [file join $lo_range::root $lo_range::runs_folder runs_at_a_time.txt]
    lo_range::write_text $path "4\n"
    set four [lo_range::run_times_text]
    lo_range::write_text $path "2\n"
    list $four [lo_range::run_times_text]
} -result {{Wall time of each run in s, 4 running at a time on one thread each.} {Wall time of each run in s, 2 running at a time on one thread each.}}

test run-times-missing {without the record the sentence says it was not recorded} -body {
    make_tree times_missing
    lo_range::run_times_text
} -result {Wall time of each run in s, each on one thread; how many ran at a time was not recorded.}

test run-times-garbled {a record that is not a count fails} -body {
    make_tree times_garbled
    lo_range::write_text [file join $lo_range::root $lo_range::runs_folder runs_at_a_time.txt] "four\n"
    lo_range::run_times_text
} -returnCodes error -match glob -result {*holds 'four', not a count of runs}

set lo_range::root $saved_root

test commits-one {runs at one commit name it alone} -body {
    lo_range::commit_text abc1234
} -result {at commit abc1234}

test commits-unknown {commits that cannot be compared are never called the same} -body {
    lo_range::commit_text {0000001 0000002}
} -result {at commits 0000001 and 0000002, whose circuits, benches or configuration differ,}

# GENERATED DECKS

test deck-clock {the copy takes its clock from f_lo and stretches the run for 180 MHz} -body {
    set deck [lo_range::lo_deck [lo_range::read_text [case lo_phase_deck.sp]] 180e6 ../..]
    list [lindex [split $deck \n] 1] [regexp -inline -line {^Vclk.*$} $deck] [regexp -inline -line {^\.include.*$} $deck] \
        [regexp -inline -line {^tran.*$} $deck]
} -result {{.param f_lo = 200e6} {{Vclk clk_src 0 PULSE(0 {vdd} 1n 50p 50p {0.125/f_lo - 50p} {0.25/f_lo})}} {{.include ../../spice/lo_ring.spice}} {{tran 10p 32n}}}

test deck-faster {a higher lowest LO keeps the run as it is} -body {
    regexp -inline -line {^tran.*$} [lo_range::lo_deck [lo_range::read_text [case lo_phase_deck.sp]] 220e6 ../..]
} -result {{tran 10p 28n}}

test deck-other-clock {a deck whose clock line has changed fails rather than keeping 800 MHz} -body {
    lo_range::lo_deck [lo_range::read_text [case lo_phase_deck_other_clock.sp]] 180e6 ../..
} -returnCodes error -match glob -result {the deck holds 0 clock lines of the form 'Vclk clk_src 0 PULSE(0 {vdd} DELAY 50p 50p 575p 1.25n)', not one}

test deck-clock-delay {a clock that starts at a parameter keeps its start} -body {
    set text [string map [list {PULSE(0 {vdd} 1n } {PULSE(0 {vdd} {tclk} }] [lo_range::read_text [case lo_phase_deck.sp]]]
    regexp -inline -line {^Vclk.*$} [lo_range::lo_deck $text 180e6 ../..]
} -result {{Vclk clk_src 0 PULSE(0 {vdd} {tclk} 50p 50p {0.125/f_lo - 50p} {0.25/f_lo})}}

test deck-two-clocks {a deck with two clock lines fails} -body {
    set text [lo_range::read_text [case lo_phase_deck.sp]]
    set line [lindex [regexp -inline -line {^Vclk.*$} $text] 0]
    lo_range::lo_deck [string map [list $line "$line\n$line"] $text] 180e6 ../..
} -returnCodes error -match glob -result {the deck holds 2 clock lines*}

test deck-project-benches {the project's lo_phase and lo_startup decks both convert} -body {
    lmap bench {lo_phase lo_startup} {
        set deck [lo_range::lo_deck [lo_range::read_text [file join $here .. benches $bench.sp]] 180e6 ../..]
        llength [regexp -all -inline -line {^Vclk clk_src 0 PULSE.*f_lo\}\)$} $deck]
    }
} -result {1 1}

test command-tight {rx205 runs under the configuration of make outputs, the other benches under the generated one} -body {
    list [lindex [lo_range::command rx205 ff_cold 720] 2] [lindex [lo_range::command rx605 ff_cold 720] 2] \
        [lindex [lo_range::command lo_phase tt 880] 2] [lindex [lo_range::command lo_phase tt 880] 3]
} -result {outputs/easel_octet.toml build/lo_range/easel_octet.toml build/lo_range/easel_octet.toml lo_phase_range}

test configuration-tight {the configuration rx205 runs under includes the sign-off one and sets reltol and rshunt} -body {
    set text [lo_range::read_text [file join $here .. $lo_range::tight_config]]
    list [regexp -all -line {^include = "signoff/easel_octet.toml"$} $text] [regexp -all -line {^options = "reltol=1e-4 rshunt=1e12"$} $text] \
        [regexp -all {\[\[bench\]\]} $text]
} -result {1 1 0}

# COMMAND LINE

test command-line-order {edges given high before low fail} -body {
    exec tclsh [file join $here .. tools lo_range.tcl] report 880 720
} -returnCodes error -match glob -result {*usage: lo_range.tcl*}

test command-line-garbled {an edge that is not a number fails} -body {
    exec tclsh [file join $here .. tools lo_range.tcl] run 72O 880
} -returnCodes error -match glob -result {*usage: lo_range.tcl*}

test command-line-option {an unknown option fails} -body {
    exec tclsh [file join $here .. tools lo_range.tcl] -j 0 report 720 880
} -returnCodes error -match glob -result {*usage: lo_range.tcl*}

cleanupTests
