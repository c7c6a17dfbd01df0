#!/usr/bin/env tclsh
# runs the command and post scripts of the step, power-down and wake benches on records with
# known answers, with the model, table, leakage and power steps replaced by fixed outputs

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
lappend results [run_case wake_sum wake_current.tcl wake_run.txt \
    [list build/flow/power.txt "controller_power_uw = 48\ncontroller_current_ua = 40\n"] 0 {controller_ua 40 iq_ua 190}]
lappend results [run_case wake_no_report wake_current.tcl wake_run.txt {} 1 {iq_ua none}]
lappend results [run_case wake_no_analog_current wake_current.tcl wake_run_without_iq.txt \
    [list build/flow/power.txt "controller_current_ua = 40\n"] 1 {iq_ua none}]
lappend results [run_case wake_garbled_report wake_current.tcl wake_run.txt \
    [list build/flow/power.txt "controller_current_ua = n/a\n"] 1 {iq_ua none}]

set passed [llength [lsearch -all $results 1]]
set failed [expr {[llength $results] - $passed}]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
