#!/usr/bin/env tclsh
# sums the analysis (cpu) time that ngspice reports for every run of each bench under a sign-off
# folder, with the longest single run and the total against the budget of the plan

set total_budget_min 220.0
set run_budget_min 25.0

# every ngspice log below a folder; a command bench names its decks' logs itself
proc ngspice_logs {folder} {
    set found {}
    foreach entry [lsort [glob -nocomplain -directory $folder *]] {
        if {[file isdirectory $entry]} {
            lappend found {*}[ngspice_logs $entry]
        } elseif {[file extension $entry] eq ".log" && [file tail $entry] ne "command.log"} {
            lappend found $entry
        }
    }
    return $found
}

# run folders: those holding a run.log of a deck bench or a command.log of a command bench
proc run_folders {folder} {
    set found {}
    foreach entry [lsort [glob -nocomplain -type d -directory $folder *]] {
        if {[file exists [file join $entry run.log]] || [file exists [file join $entry command.log]]} {
            lappend found $entry
        } else {
            lappend found {*}[run_folders $entry]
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

# one row a bench: runs, summed minutes, longest run and its folder
set benches {}
set failed 0
foreach bench_folder [lsort [glob -nocomplain -type d -directory $spec *]] {
    set bench [file tail $bench_folder]
    set analysis 0.0
    set longest 0.0
    set longest_run ""
    set runs 0
    foreach run_folder [run_folders $bench_folder] {
        set seconds_of_run 0.0
        foreach log [ngspice_logs $run_folder] {
            set channel [open $log]
            set text [read $channel]
            close $channel
            # a log that ngspice did not write (a flow's, a testbench's) holds no analysis time
            if {![regexp {Circuit: |ngspice-[0-9]} $text]} {
                continue
            }
            set seen 0
            foreach {- seconds} [regexp -all -inline {Total analysis time \(seconds\) = (\S+)} $text] {
                if {![string is double -strict $seconds]} {
                    puts "$bench: unreadable time figure '$seconds' in $log"
                    set failed 1
                    continue
                }
                set seconds_of_run [expr {$seconds_of_run + $seconds}]
                set seen 1
            }
            if {!$seen} {
                puts "$bench: no time figure in $log"
                set failed 1
            }
        }
        set analysis [expr {$analysis + $seconds_of_run}]
        if {$seconds_of_run > $longest} {
            set longest $seconds_of_run
            set longest_run [file tail $run_folder]
        }
        incr runs
    }
    lappend benches [list $bench $runs $analysis $longest $longest_run]
}
if {[llength $benches] == 0} {
    puts stderr "error: no bench was run under $spec"
    exit 1
}

puts [format "%-12s %5s %10s %12s  %s" bench runs "cpu min" "longest min" "longest run"]
set total 0.0
set longest_all 0.0
foreach row $benches {
    lassign $row bench runs analysis longest longest_run
    set total [expr {$total + $analysis}]
    if {$longest > $longest_all} {
        set longest_all $longest
    }
    puts [format "%-12s %5d %10.1f %12.1f  %s" $bench $runs [expr {$analysis / 60.0}] \
        [expr {$longest / 60.0}] $longest_run]
}
puts [format "%-12s %5s %10.1f %12.1f" total "" [expr {$total / 60.0}] [expr {$longest_all / 60.0}]]

# the budget is printed, not gated, because cpu time depends on the load of the machine
set total_min [expr {$total / 60.0}]
set longest_min [expr {$longest_all / 60.0}]
puts [format "budget: total %.1f of %.0f cpu min (%s), longest run %.1f of %.0f min (%s)" \
    $total_min $total_budget_min [expr {$total_min <= $total_budget_min ? "within" : "over"}] \
    $longest_min $run_budget_min [expr {$longest_min <= $run_budget_min ? "within" : "over"}]]
exit $failed
