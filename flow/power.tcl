#!/usr/bin/env tclsh
# Power of the routed controller at the typical library in fine tuning at 1 mA, written to
# build/flow/power.txt, with the current by group. The comparator outputs come from the model of the
# macro with the RTL in the loop (flow/fine_record_tb.sv), and are replayed on the routed netlist with
# its delays (flow/activity_tb.sv), which OpenSTA reads with its parasitics and propagated clocks.
# usage: tclsh flow/power.tcl [RUN_FOLDER], default build/flow

set root [file normalize [file join [file dirname [info script]] ..]]
set run [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build flow]}]]
set results [file join $run results ihp-sg13g2 weirlane_ctrl base]
set folder [file join $run power]
source [file join $root flow power_report.tcl]

proc fail {message} {
    puts stderr "flow power: $message"
    exit 1
}

foreach name {FLOW_HOME} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set netlist [file join $results 6_final.v]
set parasitics [file join $results 6_final.spef]
foreach path [list $netlist $parasitics] {
    if {![file isfile $path] || [file size $path] == 0} { fail "missing or empty: $path" }
}
file delete -force $folder
file mkdir $folder

# model at 1 mA, one line a CLK_FAST cycle
set sources [list [file join $root rtl weirlane_ctrl.sv] [file join $root rtl weirlane_clock_gate.sv] \
    [file join $root model weirlane_model.sv] [file join $root flow fine_record_tb.sv]]
if {[catch {exec iverilog -g2012 -s fine_record_tb -P fine_record_tb.TABLES="[file join $root model tables]" \
        -o [file join $folder record.vvp] {*}$sources 2>@1} message]} {
    fail "iverilog, model: $message"
}
if {[catch {exec sh -c "cd $folder && vvp -n record.vvp" 2>@1} output]} { fail "vvp, model: $output" }

# delays of the routed netlist at the typical library
# The replay runs on them, because without delays the reset release and the gated clocks of the
# routed netlist race one another.
set liberty [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib sg13g2_stdcell_typ_1p20V_25C.lib]
set constraints [file join $root flow controller.sdc]
proc sta_script {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
    if {[catch {exec sta -no_init -no_splash -exit $path 2>@1} output]} { fail "sta: $output" }
    if {[regexp -line {^(Error|\[ERROR).*$} $output message]} { fail "sta: $message" }
    return $output
}
set timing "read_liberty $liberty
read_verilog $netlist
link_design weirlane_ctrl
read_spef $parasitics
set ::clock_tree_built 1
read_sdc $constraints
set_propagated_clock \[all_clocks\]"
sta_script [file join $folder delays_sta.tcl] "$timing
write_sdf -no_timestamp -include_typ -digits 4 [file join $folder routed.sdf]"

# replay on the routed netlist
if {[catch {
    lassign [replay_netlist [slurp $netlist]] renamed names
    spit [file join $folder replay.v] $renamed
    spit [file join $folder replay.sdf] [replay_sdf [slurp [file join $folder routed.sdf]] $names]
} message]} { fail "replay netlist: $message" }

# The kit's cell models draw "sorry" notes from iverilog on their specify blocks, so the image
# itself is checked.
set cells [file join $env(FLOW_HOME) platforms ihp-sg13g2 verilog sg13g2_stdcell.v]
catch {exec iverilog -g2012 -gspecify -ginterconnect -o [file join $folder activity.vvp] -s activity_tb \
    -P activity_tb.SDF=\"replay.sdf\" -P activity_tb.VCD=\"replay.vcd\" \
    [file join $root flow activity_tb.sv] [file join $folder replay.v] $cells 2>@1} message
if {![file isfile [file join $folder activity.vvp]]} { fail "iverilog, netlist: $message" }
if {[catch {exec sh -c "cd $folder && vvp -n activity.vvp" 2>@1} output]} { fail "vvp, netlist: $output" }
if {[regexp -line {^.*SDF (ERROR|WARNING).*$} $output message]} { fail "delays of the replay: $message" }
foreach name {recorded_cycles ready_cycle up_changes mismatches} {
    if {![regexp -line "^$name = (\\d+)\$" $output -> value]} { fail "no $name in the replay: $output" }
    set replay($name) $value
}
if {$replay(mismatches) != 0} { fail "the netlist left the model's codes on $replay(mismatches) cycles: $output" }
if {$replay(recorded_cycles) != 2048} { fail "$replay(recorded_cycles) cycles of fine tuning recorded, 2048 needed" }
if {[catch {spit [file join $folder activity.vcd] [replay_vcd [slurp [file join $folder replay.vcd]] $names]} message]} {
    fail "replay activity: $message"
}

# power at the typical library
set report [sta_script [file join $folder power_sta.tcl] "$timing
read_vcd -scope activity_tb/dut [file join $folder activity.vcd]
report_activity_annotation -report_unannotated
report_power -digits 6
report_power -instances \[get_cells *\] -digits 6 > [file join $folder instances.txt]
report_net -digits 4 clk"]
spit [file join $folder power.log] $report\n
if {[catch {power_groups [file join $folder power.log]} groups]} { fail $groups }
if {[catch {clock_net_load $report} clock_load]} { fail $clock_load }

# current by group
if {[catch {slurp $netlist} text]} { fail $text }
if {[catch {current_lines [group_power [file join $folder instances.txt] \
        [current_groups [netlist_cells $text] [netlist_outputs $text]]] [dict get $groups Total]} table]} {
    fail $table
}

set channel [open [file join $run power.txt] w]
puts $channel "# [file tail $netlist] with its parasitics, typical library, propagated clocks, $replay(recorded_cycles) cycles of fine tuning at 1 mA from the model"
foreach line [concat [power_lines $groups] $table [list "controller_clock_net_ff = $clock_load"]] {
    puts $channel $line
    puts $line
}
close $channel
puts "ready_cycle = $replay(ready_cycle), recorded_cycles = $replay(recorded_cycles), up_changes = $replay(up_changes)"
