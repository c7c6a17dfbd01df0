# quiescent current: the wake run's analog input current less the load, plus the routed controller's
# current from the flow's power report at the typical library and the bench clocks

source [file join [file dirname [info script]] lane.tcl]

set run [lane::figures [lane::slurp [file join [lane::environment SIGNOFF_DIR] run.log]]]
lane::require $run iq_analog_ua "the wake run"
set report [file join $lane::root build flow power.txt]
if {![file exists $report]} {
    error "no power report of the controller at $report; run make flow first"
}
set power [lane::figures [lane::slurp $report]]
lane::require $power controller_current_ua $report
lane::require $power controller_clock_net_ff $report

# The power-down block's clock gate drives the controller's clock net, so the analog current counts
# its charge only if the deck loads the gate with the routed net.
set top [file join $lane::root cells weirlane.spice]
if {![regexp -line {^cclock_root\s+clk\s+vss\s+([0-9.]+)f\M} [lane::slurp $top] -> deck_load]} {
    error "no load of the controller's clock net in $top"
}
set routed_load [dict get $power controller_clock_net_ff]
if {abs($deck_load - $routed_load) > 0.1 * $routed_load} {
    error "the deck loads the clock with $deck_load fF where the routed controller's clock net has $routed_load fF"
}

set controller [dict get $power controller_current_ua]
puts "controller_ua = $controller"
puts "controller_clock_net_ff = $routed_load"
puts "iq_ua = [format %.4g [expr {[dict get $run iq_analog_ua] + $controller}]]"
