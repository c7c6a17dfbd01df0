#!/usr/bin/env tclsh
# Supply current of the routed controller's cells in the kit's cell SPICE at tt, without their wires,
# over 128 CLK_FAST cycles (64 fine steps) of the activity that flow/power.tcl replays, against
# OpenSTA's figure for the same cycles without parasitics. Cells with a pin that toggles in the
# window are simulated on transistors, the nets that stay still are held at their levels, and the
# still cells add their leakage from an operating point of the whole netlist.
# usage: tclsh flow/spice_power.tcl [RUN_FOLDER], default build/flow, after make flow

set root [file normalize [file join [file dirname [info script]] ..]]
set run [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build flow]}]]
set results [file join $run results ihp-sg13g2 weirlane_ctrl base]
set folder [file join $run spice_power]
source [file join $root flow power_report.tcl]
source [file join $root flow spice_log.tcl]

set settle_cycles 4
set window_cycles 128
set period 4.0

proc fail {message} {
    puts stderr "spice power: $message"
    exit 1
}

# node names as flow/spice_netlist.tcl writes them
proc node {name} {
    return [regsub -all {[^A-Za-z0-9_]} [string trim [string trimleft [string trim $name] \\]] _]
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set netlist [file join $results 6_final.v]
set subcircuit [file join $run weirlane_ctrl.spice]
set record [file join $run power fine_record.txt]
foreach path [list $netlist $subcircuit $record] { slurp $path }
set cells_spice [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
set library [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib sg13g2_stdcell_typ_1p20V_25C.lib]
set verilog_cells [file join $env(FLOW_HOME) platforms ihp-sg13g2 verilog sg13g2_stdcell.v]
foreach path [list $cells_spice $models $library $verilog_cells] { slurp $path }
file delete -force $folder
file mkdir $folder

# replays of the record on the netlist: the SPICE window with its settling cycles, and the cycles
# that are measured, for OpenSTA
foreach {name settle cycles} [list spice 256 [expr {$settle_cycles + $window_cycles}] \
        sta [expr {256 + $settle_cycles}] $window_cycles] {
    set image [file join $folder $name.vvp]
    catch {exec iverilog -g2012 -o $image -s activity_tb -P activity_tb.SETTLE_CYCLES=$settle \
        -P activity_tb.DUMP_CYCLES=$cycles -P activity_tb.VCD=\"$name.vcd\" \
        -P activity_tb.RECORD=\"[file normalize $record]\" \
        [file join $root flow activity_tb.sv] $netlist $verilog_cells 2>@1} message
    if {![file isfile $image]} { fail "iverilog, $name replay: $message" }
    if {[catch {exec sh -c "cd $folder && vvp -n $name.vvp" 2>@1} output]} { fail "vvp, $name replay: $output" }
    if {![regexp -line {^mismatches = 0$} $output] || ![regexp -line "^recorded_cycles = $cycles\$" $output]} {
        fail "$name replay: $output"
    }
}

# window VCD: every net's level at the start, its changes, and the start time
set names [dict create]
set widths [dict create]
set levels [dict create]
set changes [dict create]
set start ""
set scope {}
set header 1
set channel [open [file join $folder spice.vcd]]
while {[gets $channel line] >= 0} {
    if {$header} {
        if {[regexp {^\$scope \S+ (\S+)} $line -> name]} { lappend scope $name }
        if {[string match {$upscope*} $line]} { set scope [lrange $scope 0 end-1] }
        if {[regexp {^\$var \S+ (\d+) (\S+) (\S+)(?: \[(\d+):(\d+)\])?} $line -> width code name high low]} {
            if {[join $scope .] ne "activity_tb.dut"} continue
            dict set widths $code $width
            if {$width == 1} {
                dict lappend names $code [node [expr {$high eq "" ? $name : "$name\[$high\]"}]]
            } else {
                for {set bit $high} {$bit >= $low} {incr bit -1} {
                    dict lappend names "$code:[expr {$high - $bit}]" [node "$name\[$bit\]"]
                }
            }
        }
        if {[string match {$enddefinitions*} $line]} { set header 0 }
        continue
    }
    if {[string match {$dumpoff*} $line]} break
    if {[regexp {^#(\d+)} $line -> time]} {
        if {$start eq ""} { set start $time }
        continue
    }
    set values {}
    if {[regexp {^([01xz])(\S+)$} $line -> value code]} {
        lappend values $code $value
    } elseif {[regexp {^b([01xz]+) (\S+)$} $line -> bits code]} {
        # a vector's value drops its leading zeros
        if {![dict exists $widths $code]} continue
        set width [dict get $widths $code]
        set pad [expr {[string index $bits 0] in {x z} ? [string index $bits 0] : 0}]
        set bits [string repeat $pad [expr {$width - [string length $bits]}]]$bits
        for {set index 0} {$index < $width} {incr index} {
            lappend values "$code:$index" [string index $bits $index]
        }
    }
    foreach {code value} $values {
        if {![dict exists $names $code]} continue
        foreach net [dict get $names $code] {
            if {![dict exists $levels $net]} {
                dict set levels $net $value
            } elseif {$time > $start} {
                dict lappend changes $net [expr {($time - $start) * 1e-3}] $value
            }
        }
    }
}
close $channel
if {$start eq "" || ![dict size $levels]} { fail "no levels in the window replay" }
dict for {net value} $levels { if {$value ni {0 1}} { fail "net $net is $value at the start of the window" } }

# cells with a pin that toggles, from the SPICE subcircuit
set text [slurp $subcircuit]
if {![regexp -line {^\.subckt weirlane_ctrl (.*)$} $text -> ports]} { fail "no weirlane_ctrl subcircuit" }
set first [string first ".subckt weirlane_ctrl" $text]
foreach line [lrange [split [string range $text $first end] \n] 1 end] {
    if {![string match {+*} $line]} break
    append ports " [string range $line 1 end]"
}
set order [dict create]
set devices [dict create]
set library_text [slurp $cells_spice]
foreach {-> cell pins} [regexp -all -inline -line {^\.subckt\s+(\S+)\s+(.*)$} $library_text] {
    dict set order $cell $pins
}
set cell ""
foreach line [split $library_text \n] {
    if {[regexp {^\.subckt\s+(\S+)} $line -> cell]} { dict set devices $cell 0 }
    if {$cell ne "" && [string match X* $line]} { dict incr devices $cell }
}
set groups [current_groups [netlist_cells [slurp $netlist]] [netlist_outputs [slurp $netlist]]]
set group_of [dict create]
dict for {instance group} $groups { dict set group_of X[node $instance] $group }
set active {}
set still {}
set still_nets [dict create]
set driven [dict create]
set counts [dict create active 0 still 0 transistors 0]
foreach line [split $text \n] {
    if {![regexp {^(X\S+)\s+(.*)\s+(sg13g2_\w+)$} $line -> instance nets cell]} continue
    set pins [dict get $order $cell]
    set toggles 0
    foreach pin $pins net $nets {
        if {$pin in {VDD VSS}} continue
        if {[dict exists $changes $net]} { set toggles 1 }
    }
    if {!$toggles} {
        dict incr counts still
        lappend still [list $instance $cell $pins $nets]
        continue
    }
    dict incr counts active
    if {![dict exists $group_of $instance]} { fail "$instance is not in the netlist" }
    lappend active [list $instance $cell $pins $nets [dict get $group_of $instance]]
    foreach pin $pins net $nets {
        if {$pin in {X Y Q Q_N GCLK}} { dict set driven $net 1 } elseif {$pin ni {VDD VSS}} { dict set still_nets $net 1 }
    }
}
if {![llength $active]} { fail "no cell toggles in the window" }

# deck
set vdd 1.2
set stop [expr {($settle_cycles + $window_cycles) * $period}]
set from [expr {$settle_cycles * $period}]
set inputs {clk clk_fine rst_n up high low}
set deck "Weirlane controller supply current in fine tuning, cells that toggle
.lib $models mos_tt
.include $cells_spice
.temp 27
.option num_threads=1 klu
vsupply vdd 0 $vdd
vdrive vdrive 0 $vdd
"
foreach group {clock_gates fine_edge window_exit fine_clock rest} {
    append deck "vmeter_$group vdd vdd_$group 0\n"
}

# inputs through the SDC's driving cells, from sources with 50 ps edges
foreach port $inputs {
    set wave "0 [expr {[dict get $levels $port] ? $vdd : 0}]"
    if {[dict exists $changes $port]} {
        foreach {time value} [dict get $changes $port] {
            append wave " [format %.3fn $time] [expr {$value eq "1" ? 0 : $vdd}]"
            append wave " [format %.3fn [expr {$time + 0.05}]] [expr {$value eq "1" ? $vdd : 0}]"
        }
    }
    set driver [expr {$port eq "clk" ? "sg13g2_buf_8" : "sg13g2_buf_2"}]
    append deck "vsource_$port source_$port 0 pwl($wave)\n"
    append deck "xdriver_$port $port source_$port vdrive 0 $driver\n"
    dict unset still_nets $port
    dict set driven $port 1
}

# nets that no simulated cell drives stay at their levels
set held 0
foreach net [dict keys $still_nets] {
    if {[dict exists $driven $net]} continue
    if {![dict exists $levels $net]} { fail "no level for $net" }
    if {[dict exists $changes $net]} { fail "$net toggles but no simulated cell drives it" }
    append deck "vhold_$net $net 0 [expr {[dict get $levels $net] ? $vdd : 0}]\n"
    incr held
}

# simulated cells, each on its group's supply, their internal state from the replay
set initial {}
foreach entry $active {
    lassign $entry instance cell pins nets group
    set row [list $instance]
    foreach pin $pins net $nets {
        lappend row [expr {$pin eq "VDD" ? "vdd_$group" : $pin eq "VSS" ? "0" : $net}]
    }
    append deck "[join $row] $cell\n"
    foreach pin $pins net $nets {
        if {$pin ni {VDD VSS} && [dict exists $levels $net] && [dict exists $driven $net]} {
            lappend initial "v($net)=[expr {[dict get $levels $net] ? $vdd : 0}]"
        }
    }
    # The slave latch of a flop holds Q through two inverters and cannot be set from Q, so its
    # nodes are given as well. The window starts with CLK low, where the master follows D.
    if {[string match sg13g2_dfrbpq_* $cell]} {
        set q [dict get $levels [lindex $nets [lsearch $pins Q]]]
        lappend initial "v($instance.net5)=[expr {$q ? $vdd : 0}]" \
            "v($instance.net2)=[expr {$q ? 0 : $vdd}]" "v($instance.net1)=[expr {$q ? 0 : $vdd}]"
    }
    dict incr counts transistors [dict get $devices $cell]
}
foreach port [netlist_outputs [slurp $netlist]] {
    set net [node $port]
    if {[dict exists $driven $net]} { append deck "cload_$net $net 0 10f\n" }
}
foreach chunk [lsort -unique $initial] { append deck ".ic $chunk\n" }
append deck ".tran 10p ${stop}n 0 50p
.control
run
"
foreach group {clock_gates fine_edge window_exit fine_clock rest} {
    append deck "let current_$group = -1
meas tran current_$group avg i(vmeter_$group) from=${from}n to=${stop}n
echo spice_${group}_amps = \$&current_$group
"
}
append deck ".endc
.end
"
spit [file join $folder window.sp] $deck

# the still cells' leakage, at the window's levels
# Cells of one type with the same pin levels leak alike, so each such case is solved once, alone
# between sources at its levels, and counted as often as it occurs. An operating point of all
# these cells together did not converge in half an hour of gmin stepping.
set cases [dict create]
foreach entry $still {
    lassign $entry instance cell pins nets
    set key [list $cell]
    foreach pin $pins net $nets {
        if {$pin in {VDD VSS}} continue
        if {![dict exists $levels $net]} { fail "no level for $net" }
        lappend key $pin [dict get $levels $net]
    }
    dict incr cases $key
}
set leak "Weirlane controller leakage of the cells that stay still in fine tuning
.lib $models mos_tt
.include $cells_spice
.temp 27
.option num_threads=1 klu
vsupply vdd 0 $vdd
"
set index 0
dict for {key count} $cases {
    incr index
    set cell [lindex $key 0]
    set row [list Xcase$index]
    set pin_levels [lrange $key 1 end]
    foreach pin [dict get $order $cell] {
        if {$pin eq "VDD"} { lappend row case${index}_vdd; continue }
        if {$pin eq "VSS"} { lappend row 0; continue }
        set level [expr {[dict get $pin_levels $pin] ? $vdd : 0}]
        append leak "vcase${index}_$pin case${index}_$pin 0 $level\n"
        lappend row case${index}_$pin
    }
    append leak "vmeter$index vdd case${index}_vdd 0\n[join $row] $cell\n"
    if {[string match sg13g2_dfrbpq_* $cell]} {
        set q [dict get $pin_levels Q]
        append leak ".nodeset v(Xcase$index.net5)=[expr {$q ? $vdd : 0}]" \
            " v(Xcase$index.net2)=[expr {$q ? 0 : $vdd}] v(Xcase$index.net1)=[expr {$q ? 0 : $vdd}]\n"
    }
}
append leak ".control
op
let leakage = 0
"
set index 0
dict for {key count} $cases {
    incr index
    append leak "let leakage = leakage + $count * i(vmeter$index)\n"
}
append leak "echo spice_leakage_amps = \$&leakage
.endc
.end
"
spit [file join $folder leakage.sp] $leak

# runs
if {![info exists env(SPICE_USERINIT_DIR)]} {
    set env(SPICE_USERINIT_DIR) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
}
set env(PDK) ihp-sg13g2
set figures [dict create]
foreach name {leakage window} {
    set status [catch {exec ngspice -b [file join $folder $name.sp] > [file join $folder $name.log] 2>@1} message]
    set log [slurp [file join $folder $name.log]]
    if {$status} { fail "ngspice $name: $message" }
    set fault [spice_log_fault $log]
    if {$fault ne ""} { fail "ngspice $name: $fault" }
    foreach {-> key value} [regexp -all -inline -line {^spice_(\w+)_amps = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $log] {
        dict set figures $key [expr {$value * 1e6}]
    }
}

# OpenSTA on the measured cycles
set script [file join $folder power_sta.tcl]
spit $script "read_liberty $library
read_verilog $netlist
link_design weirlane_ctrl
read_sdc [file join $root flow controller.sdc]
read_vcd -scope activity_tb/dut [file join $folder sta.vcd]
report_power -digits 6
report_power -instances \[get_cells *\] -digits 6 > [file join $folder instances.txt]
"
if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} report]} { fail "sta: $report" }
spit [file join $folder power.log] $report
if {[catch {power_groups [file join $folder power.log]} sta]} { fail $sta }
if {[catch {current_lines [group_power [file join $folder instances.txt] $groups] [dict get $sta Total]} table]} {
    fail $table
}

# figures in uA from the 1.2 V supply
# The simulated cells' own leakage is in the window run, and the still cells' in the leakage run.
set total 0.0
foreach group {clock_gates fine_edge window_exit fine_clock rest leakage} {
    if {![dict exists $figures $group]} { fail "no current of $group from ngspice" }
    set value [dict get $figures $group]
    if {$value < 0} { fail "$group draws $value uA, which is no supply current" }
    set total [expr {$total + $value}]
    puts "spice_${group}_ua = [format %.3f $value]"
}
puts "spice_current_ua = [format %.2f $total]"
foreach line $table { puts "sta_[string range $line [string length controller_] end]" }
puts "sta_current_ua = [format %.2f [expr {[dict get $sta Total] / 1.2}]]"
puts "simulated_cells = [dict get $counts active], transistors = [dict get $counts transistors], still_cells = [dict get $counts still], held_nets = $held, leakage_cases = [dict size $cases]"
