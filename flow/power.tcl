#!/usr/bin/env tclsh
# Power of the routed controller at the typical library, with the switching activity of a gate-level
# run in fine tuning at 1 mA (flow/activity_tb.sv), written to build/flow/power.txt.
# usage: tclsh flow/power.tcl [RUN_FOLDER], default build/flow

set root [file normalize [file join [file dirname [info script]] ..]]
set run [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build flow]}]]
set results [file join $run results ihp-sg13g2 weirlane_ctrl base]
set folder [file join $run power]
file mkdir $folder

proc fail {message} {
    puts stderr "flow power: $message"
    exit 1
}

foreach name {6_final.v 6_final.spef} {
    if {![file isfile [file join $results $name]]} { fail "missing: [file join $results $name]" }
}

# gate-level activity
set cells [file join $env(FLOW_HOME) platforms ihp-sg13g2 verilog sg13g2_stdcell.v]
if {[catch {exec iverilog -g2012 -o [file join $folder activity.vvp] -s activity_tb \
        [file join $root flow activity_tb.sv] [file join $results 6_final.v] $cells 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec sh -c "cd $folder && vvp -n activity.vvp" 2>@1} output]} { fail "vvp: $output" }
if {![regexp -line {^recorded_cycles = (\d+)$} $output -> cycles] || $cycles == 0} { fail "no record: $output" }
regexp -line {^up_changes = (\d+)$} $output -> changes

# power at the typical library
set script [file join $folder power_sta.tcl]
set channel [open $script w]
puts $channel "read_liberty [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib sg13g2_stdcell_typ_1p20V_25C.lib]
read_verilog [file join $results 6_final.v]
link_design weirlane_ctrl
read_spef [file join $results 6_final.spef]
set ::clock_tree_built 1
read_sdc [file join $root flow controller.sdc]
set_propagated_clock \[all_clocks\]
read_vcd -scope activity_tb/dut [file join $folder activity.vcd]
report_power -digits 6"
close $channel
if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} report]} { fail "sta: $report" }
set channel [open [file join $folder power.log] w]
puts $channel $report
close $channel
if {![regexp -line {^Annotated (\d+) pin activities\.$} $report -> annotated] || $annotated == 0} { fail "no activity annotated from the VCD" }
set number {[0-9.]+e[-+][0-9]+}
if {![regexp -line "^Total\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+100\\.0%\$" $report -> internal switching leakage watts]
        || $watts <= 0} {
    fail "no total power in [file join $folder power.log]"
}

set microwatts [expr {$watts * 1e6}]
set channel [open [file join $run power.txt] w]
puts $channel "controller_power_uw = [format %.2f $microwatts]"
puts $channel "controller_current_ua = [format %.2f [expr {$microwatts / 1.2}]]"
close $channel
puts "recorded_cycles = $cycles, up_changes = $changes"
puts "controller_power_uw = [format %.2f $microwatts]"
puts "controller_current_ua = [format %.2f [expr {$microwatts / 1.2}]]"
