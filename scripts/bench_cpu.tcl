#!/usr/bin/env tclsh
# sums the analysis (cpu) time that ngspice reports for every run of each bench under a sign-off folder

proc run_logs {folder} {
    set found {}
    foreach entry [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $entry]} {
            lappend found {*}[run_logs $entry]
        } elseif {[file tail $entry] eq "run.log"} {
            lappend found $entry
        }
    }
    return $found
}

if {$argc != 1} {
    puts stderr "usage: bench_cpu.tcl SIGNOFF_FOLDER"
    exit 2
}
set spec [file join [lindex $argv 0] spec]
if {![file isdirectory $spec]} {
    puts stderr "error: $spec holds no bench runs"
    exit 1
}

set benches {}
set failed 0
foreach bench_folder [lsort [glob -nocomplain -type d -directory $spec *]] {
    set bench [file tail $bench_folder]
    set analysis 0.0
    set runs 0
    foreach log [run_logs $bench_folder] {
        set channel [open $log]
        set text [read $channel]
        close $channel
        set seen 0
        foreach {- seconds} [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text] {
            set analysis [expr {$analysis + $seconds}]
            set seen 1
        }
        if {!$seen} {
            puts "$bench: no time figure in $log"
            set failed 1
        }
        incr runs
    }
    lappend benches [list $bench $runs $analysis]
}
if {[llength $benches] == 0} {
    puts stderr "error: no bench was run under $spec"
    exit 1
}

puts [format "%-12s %5s %10s" bench runs "cpu min"]
foreach row $benches {
    lassign $row bench runs analysis
    puts [format "%-12s %5d %10.1f" $bench $runs [expr {$analysis / 60.0}]]
}
exit $failed
