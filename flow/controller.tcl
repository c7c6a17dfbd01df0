#!/usr/bin/env tclsh
# Synthesises, places and routes the controller in the stock flow (build/flow). The flow bench
# (flow/report.tcl) times this routed result, and flow/power.tcl takes its power.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow orfs.tcl]
set build [file join $root build flow]
set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 2}]
if {[catch orfs_environment message]} { puts stderr $message; exit 1 }

file delete -force $build
orfs_configure $build $cores
foreach {stage targets} {synthesis synth place_and_route finish} {
    set start [clock seconds]
    if {[catch {orfs_make $build $targets} message]} {
        puts stderr $message
        exit 1
    }
    puts "${stage}_seconds = [expr {[clock seconds] - $start}]"
}
