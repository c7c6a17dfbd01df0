# figures from OpenSTA's report_power, shared by flow/power.tcl and its tests

# total and groups in microwatts, from the group table of report_power
proc power_groups {path} {
    if {![file isfile $path]} { error "no power report: $path" }
    set channel [open $path]
    set report [read $channel]
    close $channel
    if {![regexp -line {^Annotated (\d+) pin activities\.$} $report -> annotated] || $annotated == 0} {
        error "no activity annotated from the VCD in $path"
    }
    set number {[0-9.]+e[-+][0-9]+}
    set groups [dict create]
    foreach name {Sequential Combinational Clock Total} {
        set percent [expr {$name eq "Total" ? {100\.0%} : {[0-9.]+%}}]
        if {![regexp -line "^$name\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+$percent\$" \
                $report -> internal switching leakage watts]} {
            error "no $name row in $path"
        }
        if {abs($internal + $switching + $leakage - $watts) > 1e-3 * abs($watts) + 1e-12} {
            error "$name row of $path does not add up"
        }
        dict set groups $name [expr {$watts * 1e6}]
    }
    set total [dict get $groups Total]
    set sum [expr {[dict get $groups Sequential] + [dict get $groups Combinational] + [dict get $groups Clock]}]
    if {$total <= 0 || abs($sum - $total) > 1e-3 * $total} { error "groups of $path do not add up to its total" }
    return $groups
}

# lines of the power file, current at the 1.2 V of the typical library
proc power_lines {groups} {
    set total [dict get $groups Total]
    return [list \
        "controller_power_uw = [format %.2f $total]" \
        "controller_current_ua = [format %.2f [expr {$total / 1.2}]]" \
        "controller_clock_uw = [format %.2f [dict get $groups Clock]]" \
        "controller_sequential_uw = [format %.2f [dict get $groups Sequential]]" \
        "controller_combinational_uw = [format %.2f [dict get $groups Combinational]]"]
}
