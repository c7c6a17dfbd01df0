#!/usr/bin/env tclsh
# runs the command and post scripts of the step, power-down and wake benches on records with
# known answers, with the model, table, leakage and power steps replaced by fixed outputs, and lifts
# the reset synchronizer from small synthesised netlists

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases bench_scripts]
set work [file join $root build tests bench_scripts]
file delete -force $work

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc stub {lines {status 0}} {
    set text ""
    foreach line $lines {
        append text "puts [list $line]\n"
    }
    return "${text}exit $status\n"
}

# case: name, script, deck or run log, stubs (path and text), expected exit, expected figures
proc run_case {name script record stubs expect_failure expected} {
    global root cases work
    set case_root [file join $work $name]
    foreach file {lane.tcl step.tcl powerdown.tcl wake_current.tcl} {
        file mkdir [file join $case_root benches]
        file copy [file join $root benches $file] [file join $case_root benches $file]
    }
    set run_dir [file join $case_root run]
    file mkdir $run_dir
    switch $script {
        step.tcl      { file copy [file join $cases $record] [file join $case_root benches step.sp] }
        powerdown.tcl { file copy [file join $cases $record] [file join $case_root benches powerdown.sp] }
        wake_current.tcl { file copy [file join $cases $record] [file join $run_dir run.log] }
    }
    foreach {path text} $stubs {
        write [file join $case_root $path] $text
    }
    write [file join $case_root header.spice] "* test corner\n.param vdd=1.2\n"
    write [file join $case_root cells.spice] "* no cells\n"
    set ::env(SIGNOFF_DIR) $run_dir
    set ::env(SIGNOFF_HEADER) [file join $case_root header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $case_root cells.spice]

    set failed [catch {exec tclsh [file join $case_root benches $script] 2>@1} output]
    set printed [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set printed $figure $value
        }
    }
    set problems {}
    if {$failed != $expect_failure} {
        lappend problems [expr {$failed ? "failed: $output" : "passed where it must fail"}]
    }
    foreach {figure value} $expected {
        if {$value eq "none"} {
            if {[dict exists $printed $figure]} {
                lappend problems "$figure printed"
            }
        } elseif {![dict exists $printed $figure]} {
            lappend problems "$figure not printed"
        } elseif {abs([dict get $printed $figure] - $value) > 1e-6 * max(1.0, abs($value))} {
            lappend problems "$figure = [dict get $printed $figure], expected $value"
        }
    }
    if {[llength $problems]} {
        puts "FAIL $name: [join $problems {; }]"
        return 0
    }
    puts "PASS $name"
    return 1
}

set tables_ok [list model/tables.tcl "file mkdir \[lindex \$argv 2\]\n"]
proc model {undershoot} {
    return [list model/step.tcl [stub [list "model_undershoot_mv = $undershoot" \
        "model_overshoot_mv = 20" "model_ringing_mv = 3"]]]
}

set results {}

# gap to the transistor undershoot of 50 mV, model above and below it
lappend results [run_case step_model_above step.tcl step_figures.sp \
    [concat $tables_ok [model 62.5]] 0 {undershoot_mv 50 model_undershoot_mv 62.5 model_gap_mv 12.5}]
lappend results [run_case step_model_below step.tcl step_figures.sp \
    [concat $tables_ok [model 37.5]] 0 {undershoot_mv 50 overshoot_mv 30 model_gap_mv 12.5}]

# a stopped transistor run gives the model's figures but no gap, and fails
lappend results [run_case step_transistor_stopped step.tcl step_stopped.sp \
    [concat $tables_ok [model 40]] 1 {model_undershoot_mv 40 model_gap_mv none undershoot_mv none}]

# a garbled model figure, and failed block runs
lappend results [run_case step_model_garbled step.tcl step_figures.sp \
    [concat $tables_ok [list model/step.tcl [stub {"model_undershoot_mv = forty" "model_overshoot_mv = 20" "model_ringing_mv = 3"}]]] \
    1 {model_gap_mv none}]
lappend results [run_case step_tables_failed step.tcl step_figures.sp \
    [concat [list model/tables.tcl [stub {} 1]] [model 40]] 1 {model_gap_mv none}]

# power-down current with the controller's leakage
lappend results [run_case powerdown_sum powerdown.tcl powerdown_figures.sp \
    [list flow/leakage.tcl [stub {"controller_leakage_ua = 0.5"}]] 0 {ipd_analog_ua 2 controller_leakage_ua 0.5 ipd_ua 2.5}]
lappend results [run_case powerdown_no_leakage powerdown.tcl powerdown_figures.sp \
    [list flow/leakage.tcl [stub {"leakage run ended"}]] 1 {ipd_ua none}]
lappend results [run_case powerdown_leakage_failed powerdown.tcl powerdown_figures.sp \
    [list flow/leakage.tcl [stub {"controller_leakage_ua = 0.5"} 1]] 1 {ipd_ua none}]

# quiescent current with the controller's current from the power report
set deck_load [list cells/weirlane.spice "cclock_root clk vss 30f \$ the controller's clock net\n"]
lappend results [run_case wake_sum wake_current.tcl wake_run.txt [concat $deck_load \
    [list build/flow/power.txt "controller_power_uw = 48\ncontroller_current_ua = 40\ncontroller_clock_net_ff = 31.5\n"]] \
    0 {controller_ua 40 controller_clock_net_ff 31.5 iq_ua 190}]
lappend results [run_case wake_no_report wake_current.tcl wake_run.txt $deck_load 1 {iq_ua none}]
lappend results [run_case wake_no_analog_current wake_current.tcl wake_run_without_iq.txt [concat $deck_load \
    [list build/flow/power.txt "controller_current_ua = 40\ncontroller_clock_net_ff = 30\n"]] 1 {iq_ua none}]
lappend results [run_case wake_garbled_report wake_current.tcl wake_run.txt [concat $deck_load \
    [list build/flow/power.txt "controller_current_ua = n/a\ncontroller_clock_net_ff = 30\n"]] 1 {iq_ua none}]
lappend results [run_case wake_no_clock_load wake_current.tcl wake_run.txt [concat $deck_load \
    [list build/flow/power.txt "controller_current_ua = 40\n"]] 1 {iq_ua none}]
lappend results [run_case wake_clock_load_doubled wake_current.tcl wake_run.txt [concat $deck_load \
    [list build/flow/power.txt "controller_current_ua = 40\ncontroller_clock_net_ff = 60\n"]] 1 {iq_ua none}]
lappend results [run_case wake_clock_load_halved wake_current.tcl wake_run.txt [concat $deck_load \
    [list build/flow/power.txt "controller_current_ua = 40\ncontroller_clock_net_ff = 15\n"]] 1 {iq_ua none}]
lappend results [run_case wake_deck_without_clock_load wake_current.tcl wake_run.txt \
    [list cells/weirlane.spice "* no clock load\n" build/flow/power.txt "controller_current_ua = 40\ncontroller_clock_net_ff = 30\n"] \
    1 {iq_ua none}]

# reset synchronizer lifted by name from a controller netlist, with the kit's cells
source [file join $root benches reset_release.tcl]
set kit $release::kit
set pins [release::liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]]
set order [release::pin_order [file join $kit spice sg13g2_stdcell.spice]]
set fixture [lane::slurp [file join $cases reset_release_controller.spice]]

proc lift_case {name text expect_failure expected} {
    global work pins order
    set path [file join $work $name.spice]
    write $path $text
    set failed [catch {release::lift $path $pins $order} result]
    if {$failed != $expect_failure} {
        puts "FAIL $name: [expr {$failed ? $result : "lifted where it must fail"}]"
        return 0
    }
    if {!$failed} {
        lassign $result count lines
        set got [lsort [lrange [split $lines \n] 1 end]]
        if {$got ne [lsort $expected]} {
            puts "FAIL $name: lifted\n[join $got \n]"
            return 0
        }
    }
    puts "PASS $name"
    return 1
}

set synchronizer {
    "X_1_ ctrl__1_ clk vctrl_cells 0 sg13g2_buf_1"
    "X_2_ ctrl_sync_clk ctrl__1_ ctrl_sync_gate_enable_latched vctrl_cells 0 sg13g2_and2_1"
    "X_3_ ctrl_sync_gate_enable awake vctrl_cells 0 sg13g2_inv_1"
    "X_4_ ctrl__9_ vctrl_cells 0 sg13g2_tiehi"
    "Xsync_gate_enable_latched__DLATCH_N_ ctrl_sync_gate_enable_latched ctrl_sync_gate_enable clk ctrl__9_ vctrl_cells 0 sg13g2_dllrq_1"
    "Xrelease_sync_0___DFF_PN0_ ctrl_release_sync_0_ ctrl_sync_clk ctrl__9_ rst_n vctrl_cells 0 sg13g2_dfrbpq_1"
    "Xrelease_sync_1___DFF_PN0_ ctrl_release_sync_1_ ctrl_sync_clk ctrl_release_sync_0_ rst_n vctrl_cells 0 sg13g2_dfrbpq_1"
    "X_5_ awake ctrl_release_sync_1_ vctrl_cells 0 sg13g2_buf_1"
    "vsync_first sync_first ctrl_release_sync_0_ 0"
    "vsync_second sync_second ctrl_release_sync_1_ 0"
    "cload__1_ ctrl__1_ 0 0.002543p"
    "cload__9_ ctrl__9_ 0 0.002985p"
}

# two reset pins on awake, then 70, which placement would buffer at the 0.3 pF limit
lappend results [lift_case lift_known $fixture 0 [concat $synchronizer {"cload_awake awake 0 0.01017p"}]]
set readers {}
for {set i 2} {$i < 70} {incr i} {
    append readers "Xstate_${i}___DFF_PN0_ state_${i}_ _6_ up awake VDD VSS sg13g2_dfrbpq_1\n"
}
lappend results [lift_case lift_clamped [string map [list ".ends" "$readers.ends"] $fixture] 0 \
    [concat $synchronizer {"cload_awake awake 0 0.3p"}]]

# the routed netlist's tie cell, named after the first flop
set routed_tie [string map {"X_4_ _9_ VDD VSS sg13g2_tiehi\n" ""
    "sg13g2_dllrq_1\nXrelease_sync_0___DFF_PN0_ release_sync_0_ sync_clk _9_ rst_n VDD VSS sg13g2_dfrbpq_1\n"
    "sg13g2_dllrq_1\nXrelease_sync_0___DFF_PN0_ release_sync_0_ sync_clk _9_ rst_n VDD VSS sg13g2_dfrbpq_1\nXrelease_sync_0___DFF_PN0__1 _9_ VDD VSS sg13g2_tiehi\n"} $fixture]
lappend results [lift_case lift_tie_named_after_flop $routed_tie 0 \
    [concat [string map {"X_4_ ctrl__9_" "Xrelease_sync_0___DFF_PN0__1 ctrl__9_"} $synchronizer] {"cload_awake awake 0 0.01017p"}]]

# a missing flop, a missing port, a lifted cell on another port, an undriven input
lappend results [lift_case lift_one_flop [regsub -line {^Xrelease_sync_1_.*$} $fixture \
    "X_8_ release_sync_1_ sync_clk release_sync_0_ rst_n VDD VSS sg13g2_dfrbpq_1"] 1 {}]
lappend results [lift_case lift_no_awake_port [string map {"+ awake VDD VSS" "+ VDD VSS"} $fixture] 1 {}]
lappend results [lift_case lift_other_port [string map {"X_3_ sync_gate_enable awake" "X_3_ sync_gate_enable up"} $fixture] 1 {}]
lappend results [lift_case lift_undriven [regsub -line {^X_4_ .*$} $fixture ""] 1 {}]
lappend results [lift_case lift_unknown_cell [string map {sg13g2_tiehi nokit_tiehi} $fixture] 1 {}]

set passed [llength [lsearch -all $results 1]]
set failed [expr {[llength $results] - $passed}]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
