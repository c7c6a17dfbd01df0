#!/usr/bin/env tclsh
# Places and routes the synthesised controller in its own ORFS work folder, then times the routed
# result at the slow library (setup) and the fast library (hold), one corner to a session, and
# counts the detailed router's violations.
# usage: tclsh flow/report.tcl [-routed] [RUN_FOLDER [SYNTHESIS_FOLDER]]
# RUN_FOLDER defaults to $SIGNOFF_DIR and SYNTHESIS_FOLDER to build/flow (from make flow).
# With -routed, RUN_FOLDER is an ORFS work folder that is already routed and is only timed.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow orfs.tcl]
set routed [expr {[lindex $argv 0] eq "-routed"}]
if {$routed} { set argv [lrange $argv 1 end] }

proc fail {message} {
    puts stderr "flow report: $message"
    exit 1
}

proc readable {path} {
    if {![file isfile $path] || ![file readable $path] || [file size $path] == 0} { fail "missing or empty: $path" }
    return $path
}

source [file join $root flow route_violations.tcl]

# worst slack of one side at one library
proc slack {run results library side} {
    global root
    set script [file join $run sta_$side.tcl]
    set channel [open $script w]
    puts $channel "read_liberty [readable $library]
read_verilog [readable [file join $results 6_final.v]]
link_design weirlane_ctrl
read_spef [readable [file join $results 6_final.spef]]
set ::clock_tree_built 1
read_sdc [readable [file join $root flow controller.sdc]]
set_propagated_clock \[all_clocks\]
report_checks -path_delay $side -digits 3 -format full_clock_expanded
puts \"worst_slack = \[format %.4f \[sta::time_sta_ui \[sta::worst_slack_cmd $side\]\]\]\""
    close $channel
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output]} { fail "sta failed at $library: $output" }
    set channel [open [file join $run sta_$side.log] w]
    puts $channel $output
    close $channel
    if {[regexp -line {^(Error|\[ERROR).*$} $output message]} { fail "sta at $library: $message" }
    if {![regexp -line {^worst_slack = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$} $output -> value]} {
        fail "no slack from sta at $library"
    }
    return $value
}

# run folder and synthesis
if {[llength $argv] > 2} { fail "usage: tclsh flow/report.tcl \[-routed\] \[RUN_FOLDER \[SYNTHESIS_FOLDER\]\]" }
if {[llength $argv]} {
    set run [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set run [file normalize $env(SIGNOFF_DIR)]
} else {
    fail "name a run folder or set SIGNOFF_DIR"
}
set synthesis [file normalize [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root build flow]}]]
if {[catch orfs_environment message]} { fail $message }
set work [expr {$routed ? $run : [file join $run orfs]}]
set results [orfs_results $work]
set reports [file join $work reports ihp-sg13g2 weirlane_ctrl base]
set logs [file join $work logs ihp-sg13g2 weirlane_ctrl base]
set libraries [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]

# place and route from the synthesised netlist of make flow
# The do- targets skip make's dependency checks, which would otherwise synthesise again in the
# run folder whenever the copies are older than the sources.
if {!$routed} {
    set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 2}]
    set synthesised [orfs_results $synthesis]
    foreach name {1_synth.odb 1_synth.sdc} { readable [file join $synthesised $name] }
    file delete -force $work
    orfs_configure $work $cores
    file mkdir $results $reports $logs
    foreach name {1_synth.odb 1_synth.sdc} {
        file copy [file join $synthesised $name] [file join $results $name]
    }
    set start [clock seconds]
    if {[catch {orfs_make $work {do-floorplan do-place do-cts do-route do-finish}} message]} { fail $message }
    set channel [open [file join $run flow_seconds.txt] w]
    puts $channel "place_and_route_seconds = [expr {[clock seconds] - $start}]"
    close $channel
}

foreach name {6_final.v 6_final.spef} { readable [file join $results $name] }
set setup [slack $work $results [file join $libraries sg13g2_stdcell_slow_1p08V_125C.lib] max]
set hold [slack $work $results [file join $libraries sg13g2_stdcell_fast_1p32V_m40C.lib] min]
if {[catch {route_violations [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.log]} violations]} {
    fail $violations
}

puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "route_violations = $violations"
