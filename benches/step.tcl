# load step on the transistors, then the model on the same step with tables of the same corner

source [file join [file dirname [info script]] lane.tcl]

proc model_figures {tables} {
    set text [exec tclsh [file join $lane::root model step.tcl] $tables 2>@stderr]
    set found [lane::figures $text]
    lane::require $found {model_undershoot_mv model_overshoot_mv model_ringing_mv} "the model's step"
    return $found
}

set directory [lane::environment SIGNOFF_DIR]
set tables [file join $directory tables]

# transistors
set transistor_failure ""
if {[catch {lane::run [file join $lane::root benches step.sp] {undershoot_mv overshoot_mv ringing_mv}} transistor]} {
    set transistor_failure $transistor
}

# model, from block runs at this corner
exec tclsh [file join $lane::root model tables.tcl] [lane::environment SIGNOFF_HEADER] \
    [lane::environment SIGNOFF_NETLIST] $tables >@stderr 2>@stderr
set model [model_figures $tables]
foreach name {model_undershoot_mv model_overshoot_mv model_ringing_mv} {
    puts "$name = [dict get $model $name]"
}

if {$transistor_failure ne ""} {
    puts stderr "no gap to the transistors: $transistor_failure"
    exit 1
}
foreach name {undershoot_mv overshoot_mv ringing_mv} {
    puts "$name = [dict get $transistor $name]"
}
set gap [expr {abs([dict get $model model_undershoot_mv] - [dict get $transistor undershoot_mv])}]
puts "model_gap_mv = [format %.3f $gap]"
