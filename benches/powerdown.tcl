# power-down on the transistors, plus the controller's leakage through its supply switch, from its
# routed netlist in the kit's cell netlists at the same corner

source [file join [file dirname [info script]] lane.tcl]

set directory [lane::environment SIGNOFF_DIR]
set analog [lane::run [file join $lane::root benches powerdown.sp] {ipd_analog_ua vout_parked_mv rewake_us}]
foreach name {ipd_analog_ua vout_parked_mv rewake_us} {
    puts "$name = [dict get $analog $name]"
}

set text [exec tclsh [file join $lane::root flow leakage.tcl] [lane::environment SIGNOFF_HEADER] \
    [file join $directory leakage] [file join $lane::root build flow weirlane_ctrl.spice] \
    [lane::environment SIGNOFF_NETLIST] 2>@stderr]
set leakage [lane::figures $text]
lane::require $leakage controller_leakage_ua "the controller's leakage run"
set controller [dict get $leakage controller_leakage_ua]
puts "controller_leakage_ua = $controller"
puts "ipd_ua = [format %.4g [expr {[dict get $analog ipd_analog_ua] + $controller}]]"
