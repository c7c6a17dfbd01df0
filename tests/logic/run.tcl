#!/usr/bin/env tclsh

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work build/logic
}
file mkdir $work

set sources {rtl/weirlane_ctrl.sv rtl/weirlane_clock_gate.sv model/weirlane_model.sv}
set benches {
    weirlane_logic_tb tests/logic/weirlane_logic_tb.sv failures
    weirlane_reset_tb tests/logic/weirlane_reset_tb.sv unknown_outputs
}

# exit status of a failed exec, or 1 when it did not run at all
proc exec_status {options} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [lindex $code 2]
    }
    if {[lindex $code 0] eq "NONE"} {
        return 0
    }
    return 1
}

set status 0
foreach {top bench figure} $benches {
    set image [file join $work $top.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s $top -o $image {*}$sources $bench 2>@1} \
             message]} {
        puts $message
        puts "error: $top does not compile"
        set status 1
        continue
    }
    if {$message ne ""} {
        puts $message
    }

    set run_status 0
    if {[catch {exec vvp -n $image 2>@1} log options]} {
        set run_status [exec_status $options]
    }
    set handle [open [file join $work $top.log] w]
    puts $handle $log
    close $handle
    puts $log
    if {$run_status != 0} {
        puts "error: $top ended with status $run_status"
        set status 1
    }

    # exactly one figure line
    set lines [regexp -all -line -inline "^$figure = \[0-9\]+\$" $log]
    if {[llength $lines] != 1} {
        puts "error: $top printed [llength $lines] lines '$figure = N'"
        set status 1
    }
}
exit $status
