# flow scripts against inputs with known answers

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set scratch [file join $root build tests_flow]
file delete -force $scratch
file mkdir $scratch
source [file join $root flow route_violations.tcl]
source [file join $root flow power_report.tcl]
source [file join $root flow spice_log.tcl]
set failures 0

proc check {name condition} {
    global failures
    if {[uplevel 1 [list expr $condition]]} { puts "pass $name" } else { puts "FAIL $name"; incr failures }
}

# router violations
check route_two {![catch {route_violations $cases/route_drc_two.rpt $cases/route_log_two.txt} count] && $count == 2}
check route_clean {![catch {route_violations $cases/route_drc_clean.rpt $cases/route_log_clean.txt} count] && $count == 0}
check route_garbled {[catch {route_violations $cases/route_drc_garbled.rpt $cases/route_log_two.txt}]}
check route_disagrees {[catch {route_violations $cases/route_drc_two.rpt $cases/route_log_clean.txt}]}
check route_no_report {[catch {route_violations $cases/route_drc_none.rpt $cases/route_log_clean.txt}]}
check route_no_count {[catch {route_violations $cases/route_drc_clean.rpt $cases/route_drc_two.rpt}]}

# flow bench without a routed result
set report [file join $root flow report.tcl]
check report_no_results {[catch {exec tclsh $report $scratch/empty $scratch/run 2>@1}]}
check report_extra_argument {[catch {exec tclsh $report $scratch/empty $scratch/run extra 2>@1}]}

# leakage, from a resistor of known current at 1.2 V and 1.32 V
set header_tt $cases/leakage_header_1v2.spice
set header_ff $cases/leakage_header_1v32.spice
proc leakage {header netlist folder} {
    global root scratch
    return [exec tclsh [file join $root flow leakage.tcl] $header $scratch/$folder $netlist 2>@1]
}
check leakage_1v2 {![catch {leakage $header_tt $cases/leakage_resistor.spice tt} line]
    && [regexp {^controller_leakage_ua = (\S+)$} $line -> value] && abs($value - 1.0) < 0.01}
check leakage_1v32 {![catch {leakage $header_ff $cases/leakage_resistor.spice ff} line]
    && [regexp {^controller_leakage_ua = (\S+)$} $line -> value] && abs($value - 1.1) < 0.011}
check leakage_no_levels {[catch {leakage $header_tt $cases/leakage_no_levels.spice no_levels}]}
check leakage_garbled_levels {[catch {leakage $header_tt $cases/leakage_garbled_levels.spice garbled_levels}]}
check leakage_reversed {[catch {leakage $header_tt $cases/leakage_reversed.spice reversed}]}
check leakage_within_resolution {![catch {leakage $header_tt $cases/leakage_within_resolution.spice within} text]
    && [regexp -line {^controller_leakage_ua = (\S+)$} $text -> value] && abs($value + 0.0005) < 1e-5}
check leakage_ngspice_fails {[catch {leakage $header_tt $cases/leakage_no_model.spice no_model}]}
check leakage_no_header {[catch {leakage $cases/none.spice $cases/leakage_resistor.spice no_header}]}

# power report, 480 uW in all
proc spice_log {name} {
    set channel [open [file join $::cases spice_log_$name.txt]]
    set text [read $channel]
    close $channel
    return [spice_log_fault $text]
}
check spice_log_clean {[spice_log clean] eq ""}
check spice_log_singular_completed {[spice_log singular_completed] eq ""}
check spice_log_singular_stopped {[string match "*singular*" [spice_log singular_stopped]]}
check spice_log_source_stepping_failed {[spice_log source_stepping_failed] ne ""}

check power_known {![catch {power_lines [power_groups $cases/power_report_known.txt]} lines]
    && [lindex $lines 0] eq "controller_power_uw = 480.00" && [lindex $lines 1] eq "controller_current_ua = 400.00"
    && [lindex $lines 2] eq "controller_clock_uw = 30.00" && [lindex $lines 3] eq "controller_sequential_uw = 300.00"
    && [lindex $lines 4] eq "controller_combinational_uw = 150.00"}
check power_garbled {[catch {power_groups $cases/power_report_garbled.txt}]}
check power_no_activity {[catch {power_groups $cases/power_report_no_activity.txt}]}
check power_unannotated {[catch {power_groups $cases/power_report_unannotated.txt}]}
check power_no_annotation {[catch {power_groups $cases/power_report_no_annotation.txt}]}
check power_groups_exceed_total {[catch {power_groups $cases/power_report_groups_exceed_total.txt}]}
check power_no_report {[catch {power_groups $cases/power_report_none.txt}]}

# current by group, from a hand-written netlist of 54 uW
proc known_netlist {} {
    set channel [open [file join $::cases current_groups_known.v]]
    set text [read $channel]
    close $channel
    return $text
}
proc current_table {report total} {
    set text [known_netlist]
    return [current_lines [group_power [file join $::cases $report] \
        [current_groups [netlist_cells $text] [netlist_outputs $text]]] $total]
}
check current_known {![catch {current_table current_groups_known.txt 54.0} lines]
    && [join $lines |] eq [join {{controller_clock_gates_ua = 2.00} {controller_fine_edge_ua = 16.00}
        {controller_window_exit_ua = 4.00} {controller_fine_clock_ua = 10.00} {controller_clock_tree_ua = 5.00}
        {controller_rest_ua = 8.00}} |]}
check current_total_doubled {[catch {current_table current_groups_known.txt 108.0}]}
check current_missing_instance {[catch {current_table current_groups_missing_instance.txt 52.8}]}
check current_unknown_instance {[catch {current_table current_groups_unknown_instance.txt 55.2}]}
check current_no_report {[catch {current_table current_groups_none.txt 54.0}]}
check current_no_cells {[catch {netlist_cells "module weirlane_ctrl (clk); input clk; endmodule"}]}

proc case_text {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# clock net load from report_net, 32.9 fF
check clock_net_known {![catch {clock_net_load [case_text clock_net_known.txt]} load] && $load == 32.9}
check clock_net_other_net {[catch {clock_net_load [case_text clock_net_other_net.txt]}]}
check clock_net_garbled {[catch {clock_net_load [case_text clock_net_garbled.txt]}]}

# replay on the routed netlist's delays: cells renamed, the SDF and the VCD named to match
lassign [replay_netlist [case_text replay_known.v]] renamed names
check replay_names {[dict get $names cell_0] eq "_01_" && [dict get $names cell_1] eq "fine_gate.gate"
    && [dict get $names cell_2] eq "fine_view\[1\].direction_gate.gate"
    && [regexp {sg13g2_or2_1 cell_1\s+\(\.A\(clk\)} $renamed]
    && [string first "\\fine_view\[1\].direction_gate.isolated " $renamed] > 0}
check replay_no_cells {[catch {replay_netlist "module weirlane_ctrl (clk); input clk; endmodule"}]}
check replay_sdf {![catch {replay_sdf [case_text replay_known.sdf] $names} sdf]
    && [regexp {\(INSTANCE cell_1\)} $sdf] && [regexp {\(INSTANCE cell_2\)} $sdf] && [regexp {\(INSTANCE _01_\)} $sdf] == 0
    && [regexp {\(INSTANCE cell_0\)} $sdf]
    && [regexp {INTERCONNECT clk cell_1/A } $sdf] && [regexp {INTERCONNECT cell_1/X cell_2/A } $sdf]
    && [string first COND $sdf] < 0 && [string first TIMINGCHECK $sdf] < 0
    && [regexp {IOPATH A X \(0.1702} $sdf] && [regexp {IOPATH B X \(0.1100} $sdf]
    && [regexp {\(VOLTAGE 1.200:1.200:1.200\)} $sdf] && [regexp {\(PROCESS "1.000:1.000:1.000"\)} $sdf]}
check replay_sdf_unknown_instance {[catch {replay_sdf [case_text replay_unknown_instance.sdf] $names}]}
check replay_sdf_garbled {[catch {replay_sdf [case_text replay_garbled.sdf] $names}]}
check replay_vcd {![catch {replay_vcd [case_text replay_known.vcd] $names} vcd]
    && [regexp {\$scope module _01_ \$end} $vcd] && [regexp {\$scope module fine_view\[1\].direction_gate.gate \$end} $vcd]
    && [string first cell_ $vcd] < 0 && [string match "*#2000\n1!\n0\"\n" $vcd]}
check replay_vcd_unknown_scope {[catch {replay_vcd [case_text replay_unknown_scope.vcd] $names}]}
check replay_vcd_no_definitions {[catch {replay_vcd [case_text replay_no_definitions.vcd] $names}]}

puts "flow_test_failures = $failures"
exit [expr {$failures > 0}]
