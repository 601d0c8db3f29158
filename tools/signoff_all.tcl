#!/usr/bin/env tclsh

set status 0
foreach config $argv {
    set name [file rootname [file tail $config]]
    puts "signoff run $config"
    if {[catch {exec signoff run $config >@stdout 2>@stderr}]} {
        set status 1
    }
    set folder [file join build signoff $name spec]
    foreach log [lsort [glob -nocomplain -directory $folder */*/run.log */*/*/run.log]] {
        set handle [open $log r]
        set text [read $handle]
        close $handle
        # ngspice prints its totalcputime under this label
        if {[regexp {Total elapsed time \(seconds\) = ([0-9.]+)} $text -> seconds]} {
            puts [format "cpu %-40s %8.1f s" [file dirname [string range $log [string length $folder/] end]] $seconds]
        } else {
            puts [format "cpu %-40s     none" [file dirname [string range $log [string length $folder/] end]]]
        }
    }
}
exit $status
