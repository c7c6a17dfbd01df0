# router violations
# The router's report lists one record per violation and is empty on a clean route. Its count must
# agree with the last count in the router's log.
proc route_violations {report log} {
    if {![file isfile $report] || ![file readable $report]} { error "missing: $report" }
    set channel [open $report]
    set count 0
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*violation type:} $line]} {
            incr count
        } elseif {[string trim $line] ne "" && ![regexp {^\s*(srcs:|bbox\s*=|layer\s)} $line]} {
            close $channel
            error "unparsed line in $report: $line"
        }
    }
    close $channel
    set channel [open $log]
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} [read $channel]]
    close $channel
    if {![llength $counts]} { error "no violation count in $log" }
    if {[lindex $counts end] != $count} { error "$report lists $count violations and $log counts [lindex $counts end]" }
    return $count
}

