# figures from OpenSTA's report_power, shared by flow/power.tcl, flow/spice_power.tcl and their tests

proc slurp {path} {
    if {![file isfile $path] || [file size $path] == 0} { error "missing or empty: $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# total and groups in microwatts, from the group table of report_power
proc power_groups {path} {
    if {![file isfile $path]} { error "no power report: $path" }
    set channel [open $path]
    set report [read $channel]
    close $channel
    if {![regexp -line {^Annotated (\d+) pin activities\.$} $report -> annotated] || $annotated == 0} {
        error "no activity annotated from the VCD in $path"
    }
    if {![regexp -line {^vcd\s+(\d+)$} $report -> from_vcd] || $from_vcd != $annotated
            || ![regexp -line {^unannotated\s+(\d+)$} $report -> unannotated]} {
        error "no annotation report in $path"
    }
    if {$unannotated != 0} { error "$unannotated pins of $path have no activity from the VCD" }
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

# capacitance of the clock port's net in fF, wire and pins, from OpenSTA's report_net
# The power-down block's clock gate drives this net, so the whole-circuit decks load the gate with it.
proc clock_net_load {report} {
    if {![regexp -line {^Net clk$} $report]
            || ![regexp -line {^ Total capacitance: ([0-9.]+)-([0-9.]+)$} $report -> low high]} {
        error "no load of the clock net in the report"
    }
    if {$high <= 0 || $low > $high} { error "garbled load of the clock net: $low-$high pF" }
    return [format %.1f [expr {$high * 1000}]]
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

# cells of a controller netlist: dict instance -> {cell {pin net ...}}, names without escapes
proc netlist_cells {text} {
    set text [regsub -all {\(\*.*?\*\)} $text {}]
    set cells [dict create]
    foreach statement [split $text {;}] {
        if {![regexp {^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*)\)\s*$} $statement -> cell instance pins]} continue
        set connections {}
        foreach {-> pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $pins] {
            lappend connections $pin [string map {\\ {} { } {}} [string trim $net]]
        }
        dict set cells [string trimleft $instance \\] [list $cell $connections]
    }
    if {![dict size $cells]} { error "no cells in the netlist" }
    return $cells
}

# output bits of a controller netlist
proc netlist_outputs {text} {
    set bits {}
    foreach {-> high low names} [regexp -all -inline {\moutput\s+(?:\[(\d+):(\d+)\]\s*)?([^;]+);} $text] {
        foreach name [split [string map {" " ""} $names] ,] {
            if {$high eq ""} { lappend bits $name; continue }
            for {set bit $low} {$bit <= $high} {incr bit} { lappend bits "$name\[$bit\]" }
        }
    }
    return $bits
}

# group of every instance for the current table
# Registers, clock gates and the buffers of the clock tree are grouped by name. Logic takes the
# group of the sinks that it feeds through logic alone, and logic that feeds more than one group
# counts with the rest.
proc current_groups {cells outputs} {
    set sinks {
        fine_clock    {{^fine_gate\.} {B GATE}}
        window_exit   {{^busy_gate\.} {GATE}}
        fine_edge     {{^fine_group\[\d+\]\.fine_bit\[\d+\]\.stored\$} {D}} fine_edge {{^direction\$} {D}}
        fine_edge     {{^(fine_group\[\d+\]\.(fine_bit\[\d+\]\.)?|turn_)gate\.} {B}}
        rest          {{^(?!direction\$|fine_group\[).*\$_D} {D}}
        rest          {{^(sync|coarse|burst)_gate\.} {GATE}}
    }
    set named {
        {^clk(buf|load)} clock_tree
        {^busy_gate\.} window_exit
        {^(sync|fine|coarse|burst)_gate\.} clock_gates
        {^fine_group\[\d+\]\.} fine_edge
        {^direction\$} fine_edge
        {^turn_gate\.} fine_edge
    }
    # registers and clock gates end a cone
    set boundary {\$_D|^((sync|busy|fine|coarse|burst|turn)_gate|fine_group\[\d+\]\.(fine_bit\[\d+\]\.)?gate)\.}
    set driver [dict create]
    dict for {instance entry} $cells {
        foreach {pin net} [lindex $entry 1] {
            if {$pin in {X Y Q Q_N GCLK}} { dict set driver $net $instance }
        }
    }
    set feeds [dict create]
    foreach {group sink} $sinks {
        lassign $sink pattern pins
        set queue {}
        dict for {instance entry} $cells {
            if {![regexp $pattern $instance]} continue
            foreach {pin net} [lindex $entry 1] { if {$pin in $pins} { lappend queue $net } }
        }
        if {$group eq "fine_clock"} { lappend queue main_en }
        if {$group eq "rest"} { lappend queue {*}[lsearch -all -inline -not -exact $outputs main_en] }
        array unset seen
        while {[llength $queue]} {
            set net [lindex $queue end]
            set queue [lrange $queue 0 end-1]
            if {![dict exists $driver $net]} continue
            set instance [dict get $driver $net]
            if {[info exists seen($instance)]} continue
            set seen($instance) 1
            set cell [lindex [dict get $cells $instance] 0]
            if {[regexp $boundary $instance]} continue
            dict lappend feeds $instance $group
            foreach {pin net} [lindex [dict get $cells $instance] 1] {
                if {$pin ni {X Y Q Q_N GCLK}} { lappend queue $net }
            }
        }
    }
    set groups [dict create]
    dict for {instance entry} $cells {
        set group rest
        foreach {pattern name} $named {
            if {[regexp $pattern $instance]} { set group $name; break }
        }
        if {$group eq "rest" && [dict exists $feeds $instance]} {
            set targets [lsort -unique [dict get $feeds $instance]]
            if {[llength $targets] == 1} { set group [lindex $targets 0] }
        }
        dict set groups $instance $group
    }
    return $groups
}

# microwatts by group from the instance table of report_power
proc group_power {path groups} {
    if {![file isfile $path]} { error "no instance power report: $path" }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set sums [dict create clock_gates 0.0 fine_edge 0.0 window_exit 0.0 fine_clock 0.0 clock_tree 0.0 rest 0.0]
    set count 0
    foreach line $lines {
        if {[llength $line] != 5 || ![string is double -strict [lindex $line 3]]} continue
        set instance [string map {\\ {}} [lindex $line 4]]
        if {![dict exists $groups $instance]} { error "instance $instance of $path is not in the netlist" }
        set group [dict get $groups $instance]
        dict set sums $group [expr {[dict get $sums $group] + [lindex $line 3] * 1e6}]
        incr count
    }
    if {$count != [dict size $groups]} { error "$count instances in $path for [dict size $groups] in the netlist" }
    return $sums
}

# lines of the current table at the 1.2 V of the typical library, which must add up to the total
proc current_lines {sums total} {
    set lines {}
    set sum 0.0
    foreach group {clock_gates fine_edge window_exit fine_clock clock_tree rest} {
        set watts [dict get $sums $group]
        set sum [expr {$sum + $watts}]
        lappend lines "controller_${group}_ua = [format %.2f [expr {$watts / 1.2}]]"
    }
    if {$total <= 0 || abs($sum - $total) > 1e-3 * $total} { error "the groups add up to $sum uW against $total uW" }
    return $lines
}

# replay of the routed netlist on its own delays
# Icarus cannot look up escaped instance names in an SDF file, so the replay runs on a copy of the
# netlist whose cells are named cell_0, cell_1 and so on, the SDF names them the same way, and the
# VCD gets the netlist's names back for OpenSTA. Nets keep their names throughout.

# netlist text with its cells renamed: list of the text and a dict from new name to old name
proc replay_netlist {text} {
    set names [dict create]
    set out ""
    set start 0
    foreach {match cell instance} [regexp -all -inline -indices {(?:^|\n)\s*(sg13g2_\w+)\s+(\\\S+|\S+)\s*\(} $text] {
        lassign $instance first last
        set old [string trimleft [string range $text $first $last] \\]
        set new cell_[dict size $names]
        dict set names $new $old
        append out [string range $text $start [expr {$first - 1}]] $new
        set start [expr {$last + 1}]
    }
    if {![dict size $names]} { error "no cells in the netlist" }
    append out [string range $text $start end]
    return [list $out $names]
}

# SDF name of an instance, escaped as OpenSTA writes it
proc sdf_name {name} {
    return [regsub -all {[^A-Za-z0-9_]} $name {\\&}]
}

# SDF text for the renamed netlist
# Conditional delays and timing checks are left out: each conditional delay has an unconditioned
# one beside it, and the timing checks are the flow's own.
proc replay_sdf {text names} {
    if {![regexp {^\s*\(DELAYFILE} $text]} { error "not an SDF file" }
    set lookup [dict create]
    dict for {new old} $names { dict set lookup [sdf_name $old] $new }
    regsub -all {\n\s*\(COND [^\n]*(?:\n\s*)?\(IOPATH [^\n]*\)\)\)} $text {} text
    if {[string first (COND $text] >= 0} { error "a conditional delay that the replay cannot drop" }
    regsub -all {\n\s*\(TIMINGCHECK(?:\n\s*\((?:SETUP|HOLD|SETUPHOLD|RECOVERY|REMOVAL|RECREM|WIDTH|PERIOD) [^\n]*)*\n\s*\)} $text {} text
    if {[string first TIMINGCHECK $text] >= 0} { error "a timing check that the replay cannot drop" }
    regsub -all {\((VOLTAGE|PROCESS|TEMPERATURE) ("?)([-0-9.]+)::([-0-9.]+)("?)\)} $text {(\1 \2\3:\3:\4\5)} text
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(\s*\(INSTANCE )(\S+)(\).*)$} $line -> head name tail]} {
            if {![dict exists $lookup $name]} { error "instance $name of the SDF is no cell of the netlist" }
            set line $head[dict get $lookup $name]$tail
        } elseif {[regexp {^(\s*\(INTERCONNECT )(\S+) (\S+)( .*)$} $line -> head from to tail]} {
            set pins {}
            foreach pin [list $from $to] {
                if {[regexp {^(.*)/(\w+)$} $pin -> name port]} {
                    if {![dict exists $lookup $name]} { error "instance $name of the SDF is no cell of the netlist" }
                    set pin [dict get $lookup $name]/$port
                }
                lappend pins $pin
            }
            set line "$head[join $pins { }]$tail"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# VCD text with the netlist's cell names in its scopes
proc replay_vcd {text names} {
    set end [string first {$enddefinitions} $text]
    if {$end < 0} { error "no end of definitions in the VCD" }
    set header [string range $text 0 [expr {$end - 1}]]
    set out ""
    set start 0
    foreach {match name} [regexp -all -inline -indices {\$scope module (cell_\d+) \$end} $header] {
        lassign $name first last
        set new [string range $header $first $last]
        if {![dict exists $names $new]} { error "scope $new of the VCD is no cell of the netlist" }
        append out [string range $header $start [expr {$first - 1}]] [dict get $names $new]
        set start [expr {$last + 1}]
    }
    return "$out[string range $header $start end][string range $text $end end]"
}
