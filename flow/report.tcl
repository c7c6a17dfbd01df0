#!/usr/bin/env tclsh
# Times the routed controller of make flow at the slow library (setup) and the fast library (hold),
# one corner to a session, and counts the detailed router's violations.
# usage: tclsh flow/report.tcl [WORK_FOLDER [RUN_FOLDER]]
# WORK_FOLDER is the routed ORFS work folder, build/flow by default. The timing scripts and logs go
# to RUN_FOLDER, which defaults to $SIGNOFF_DIR, or else to WORK_FOLDER/timing.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow orfs.tcl]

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

# routed result and run folder
if {[llength $argv] > 2} { fail "usage: tclsh flow/report.tcl \[WORK_FOLDER \[RUN_FOLDER\]\]" }
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build flow]}]]
if {[llength $argv] > 1} {
    set run [file normalize [lindex $argv 1]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set run [file normalize $env(SIGNOFF_DIR)]
} else {
    set run [file join $work timing]
}
if {[catch orfs_environment message]} { fail $message }
set results [orfs_results $work]
set reports [file join $work reports ihp-sg13g2 weirlane_ctrl base]
set logs [file join $work logs ihp-sg13g2 weirlane_ctrl base]
set libraries [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
file mkdir $run

foreach name {6_final.v 6_final.spef} { readable [file join $results $name] }
set setup [slack $run $results [file join $libraries sg13g2_stdcell_slow_1p08V_125C.lib] max]
set hold [slack $run $results [file join $libraries sg13g2_stdcell_fast_1p32V_m40C.lib] min]
if {[catch {route_violations [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.log]} violations]} {
    fail $violations
}

puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "route_violations = $violations"
