source [file join [file dirname [info script]] lane.tcl]

namespace eval release {
    variable kit [file join [lane::environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell]
    variable figures {release_margin_ns sync_low_mv sync_first_edge sync_second_edge ena_early_mv
        ena_off_ns main_cut_pulses block_ua clk_rise_ps clk_fall_ps main_rise_ps main_fall_ps}
}

# direction, capacitance and max_capacitance of every pin of the kit's cells, in pF
proc release::liberty {path} {
    set text [lane::slurp $path]
    if {![regexp {capacitive_load_unit\s*\(\s*1\s*,\s*"?pf"?\s*\)} $text]} {
        error "$path does not give capacitance in pF"
    }
    set pins [dict create]
    set cell ""
    set pin ""
    foreach line [split $text \n] {
        if {[regexp {^\s*cell\s*\(\s*"?(\w+)"?\s*\)} $line -> cell]} {
            set pin ""
        } elseif {[regexp {^\s*pin\s*\(\s*"?(\w+)"?\s*\)} $line -> pin]} {
        } elseif {$pin ne "" && [regexp {^\s*(direction|capacitance|max_capacitance)\s*:\s*"?([\w.+-]+)"?\s*;} $line -> key value]} {
            dict set pins $cell $pin $key $value
        }
    }
    return $pins
}

# pin order of the kit's cell subcircuits
proc release::pin_order {path} {
    set order [dict create]
    foreach {-> cell pins} [regexp -all -inline -line {^\.subckt\s+(\S+)\s+(.*)$} [lane::slurp $path]] {
        dict set order $cell $pins
    }
    return $order
}

# Lifts the reset synchronizer from the routed controller: every cell whose instance name
# holds release_sync or sync_gate, the driver of awake, and what drives their inputs back to the
# ports clk and rst_n. The rest of the controller loads the lifted outputs with its pin
# capacitance, up to the driver's max_capacitance, because placement buffers a net beyond that.
proc release::lift {netlist pins order} {
    set text [regsub -all {\n\+} [lane::slurp $netlist] " "]
    if {![regexp -line {^\.subckt\s+weirlane_ctrl\s+(.*)$} $text -> ports]} {
        error "no weirlane_ctrl subcircuit in $netlist"
    }
    foreach port {clk rst_n awake VDD VSS} {
        if {$port ni $ports} { error "weirlane_ctrl in $netlist has no port $port" }
    }

    set cells [dict create]
    set driver [dict create]
    set readers [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*[Xx](\S+)\s+(.*\S)\s*$} $line -> instance rest]} continue
        set cell [lindex $rest end]
        set nets [lrange $rest 0 end-1]
        if {![dict exists $order $cell]} { error "$cell of $instance has no subcircuit in the kit" }
        set names [dict get $order $cell]
        if {[llength $names] != [llength $nets]} { error "$instance has [llength $nets] nets for [llength $names] pins" }
        dict set cells $instance [list $cell $nets]
        foreach name $names net $nets {
            if {$name in {VDD VSS}} continue
            if {![dict exists $pins $cell $name direction]} { error "$cell has no direction for pin $name" }
            if {[dict get $pins $cell $name direction] eq "output"} {
                dict set driver $net $instance
            } else {
                dict lappend readers $net [list $instance $name]
            }
        }
    }

    set lifted [lsearch -all -inline -regexp [dict keys $cells] {release_sync|sync_gate}]
    if {![dict exists $driver awake]} { error "nothing drives awake in $netlist" }
    if {[dict get $driver awake] ni $lifted} { lappend lifted [dict get $driver awake] }
    set flops {}
    # The routed netlist names the tie cell of the first flop's input after that flop, so the flops
    # are the cells with a Q.
    foreach instance $lifted {
        if {[regexp {release_sync_(\d+)_} $instance -> index]
                && "Q" in [dict get $order [lindex [dict get $cells $instance] 0]]} {
            dict set flops $index $instance
        }
    }
    if {[lsort [dict keys $flops]] ne {0 1}} { error "release_sync in $netlist is not two flops, 0 and 1" }
    if {[lsearch -regexp $lifted sync_gate] < 0} { error "no sync_gate cell in $netlist" }

    # inputs back to their drivers
    for {set next 0} {$next < [llength $lifted]} {incr next} {
        lassign [dict get $cells [lindex $lifted $next]] cell nets
        foreach name [dict get $order $cell] net $nets {
            if {$name in {VDD VSS} || [dict get $pins $cell $name direction] eq "output"} continue
            if {$net in {clk rst_n}} continue
            if {$net in $ports && ![dict exists $driver $net]} { error "[lindex $lifted $next] reads the port $net, which this bench does not drive" }
            if {![dict exists $driver $net]} { error "$net, an input of [lindex $lifted $next], has no driver" }
            if {[dict get $driver $net] ni $lifted} { lappend lifted [dict get $driver $net] }
        }
    }

    # nodes of the bench: ports by name, the switched supply behind its meter, the rest prefixed
    set lines [list "* reset synchronizer cells of [file tail $netlist]"]
    set loads {}
    foreach instance $lifted {
        lassign [dict get $cells $instance] cell nets
        set nodes {}
        foreach name [dict get $order $cell] net $nets {
            if {$net ni {clk rst_n awake VDD VSS} && $net in $ports} {
                error "$instance drives the port $net, which this bench does not load"
            }
            lappend nodes [node $net]
            if {$name ni {VDD VSS} && [dict get $pins $cell $name direction] eq "output"} {
                set load 0.0
                foreach reader [expr {[dict exists $readers $net] ? [dict get $readers $net] : {}}] {
                    lassign $reader other pin
                    if {$other in $lifted} continue
                    set load [expr {$load + [dict get $pins [lindex [dict get $cells $other] 0] $pin capacitance]}]
                }
                if {[dict exists $pins $cell $name max_capacitance]} {
                    set load [expr {min($load, [dict get $pins $cell $name max_capacitance])}]
                }
                if {$load > 0} { lappend loads "cload_$net [node $net] 0 [format %.4g $load]p" }
            }
        }
        lappend lines "X$instance [join $nodes] $cell"
    }
    lappend lines {*}$loads
    foreach {index name} {0 first 1 second} {
        set instance [dict get $flops $index]
        lassign [dict get $cells $instance] cell nets
        set q [lindex $nets [lsearch [dict get $order $cell] Q]]
        lappend lines "vsync_$name sync_$name [node $q] 0"
    }
    return [list [llength $lifted] [join $lines \n]]
}

proc release::node {net} {
    switch -- $net {
        clk - rst_n - awake { return $net }
        VDD { return vctrl_cells }
        VSS { return 0 }
    }
    return ctrl_$net
}

proc release::main {} {
    variable kit
    variable figures
    set pins [liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]]
    set cells [file join $kit spice sg13g2_stdcell.spice]
    lassign [lift [file join $lane::root build flow weirlane_ctrl.spice] $pins [pin_order $cells]] count lifted
    puts "lifted_cells = $count"
    set found [lane::run [file join $lane::root benches reset_release.sp] $figures ".include $cells\n$lifted"]
    foreach name $figures {
        puts "$name = [dict get $found $name]"
    }
}

# the tests source this file for its procedures
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    release::main
}
