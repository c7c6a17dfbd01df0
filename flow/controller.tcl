#!/usr/bin/env tclsh
# Synthesises the controller in the stock flow (build/flow).
# Place and route belong to the flow bench (flow/report.tcl).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow orfs.tcl]
set build [file join $root build flow]
set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 2}]
if {[catch orfs_environment message]} { puts stderr $message; exit 1 }

file delete -force $build
orfs_configure $build $cores
set start [clock seconds]
if {[catch {orfs_make $build synth} message]} {
    puts stderr $message
    exit 1
}
set elapsed [expr {[clock seconds] - $start}]

puts "synthesis_seconds = $elapsed"
