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
set controller [dict get $power controller_current_ua]
puts "controller_ua = $controller"
puts "iq_ua = [format %.4g [expr {[dict get $run iq_analog_ua] + $controller}]]"
