#!/usr/bin/env tclsh
# Leakage of the routed controller in power-down: clocks stopped, RST_N low, comparator outputs low.
# usage: tclsh flow/leakage.tcl HEADER RUN_FOLDER [NETLIST [CELLS]], NETLIST default build/flow/weirlane_ctrl.spice,
# with the power-down level of every net in the file of the same name ending in .powerdown. With CELLS,
# the macro's cell netlist, the controller is fed through the power-down block's supply switch and the
# current through the switch is reported; without it, the controller sits on the supply itself.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow spice_log.tcl]
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh flow/leakage.tcl HEADER RUN_FOLDER \[NETLIST\]"
    exit 1
}
lassign $argv header folder netlist macro_cells
if {$netlist eq ""} { set netlist [file join $root build flow weirlane_ctrl.spice] }
if {[llength $argv] > 4} { puts stderr "usage: tclsh flow/leakage.tcl HEADER RUN_FOLDER \[NETLIST \[CELLS\]\]"; exit 1 }
if {$macro_cells ne "" && ![file isfile $macro_cells]} { puts stderr "missing: $macro_cells"; exit 1 }
set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set levels [file rootname $netlist].powerdown
foreach path [list $header $netlist $cells $levels] {
    if {![file isfile $path] || [file size $path] == 0} { puts stderr "missing or empty: $path"; exit 1 }
}

# ports from the subcircuit line and its continuations
set channel [open $netlist]
set text [read $channel]
close $channel
if {![regexp -line {^\.subckt weirlane_ctrl (.*)$} $text -> ports]} { puts stderr "no weirlane_ctrl subcircuit in $netlist"; exit 1 }
set start [expr {[string first ".subckt weirlane_ctrl" $text]}]
foreach line [lrange [split [string range $text $start end] \n] 1 end] {
    if {![string match {+*} $line]} break
    append ports " [string range $line 1 end]"
}

# Every net starts from its logic level, and noopiter goes straight to gmin stepping from there.
# The plain Newton attempt that ngspice makes first spent 100 iterations and six minutes on some
# 2,300 cells before falling back to it. Inputs are held by the sources and have no level.
set nodeset {}
set channel [open $levels]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    if {![regexp {^(\S+) ([01])$} $line -> net level]} { puts stderr "unreadable level in $levels: $line"; exit 1 }
    set name [expr {$net in $ports ? $net : "xcontroller.$net"}]
    lappend nodeset ".nodeset v($name)=[expr {$level ? {'vdd'} : 0}]"
}
close $channel

file mkdir $folder
set folder [file normalize $folder]
set deck [open [file join $folder leakage.sp] w]
# the power-down block with EN low, its clocks stopped and VOUT discharged, feeding the controller
if {$macro_cells eq ""} {
    set supply "vmeter vdd vctrl_in 0"
} else {
    set supply ".include [file normalize $macro_cells]
xpd 0 0 main_en awake 0 vdd 0 clk_gated main_gated ena rst_gated ladder_en vctrl 0 fine_gated powerdown
vmeter vctrl vctrl_in 0"
}
puts $deck "Weirlane controller leakage in power-down
.include [file normalize $header]
.include $cells
.include [file normalize $netlist]
.option num_threads=1 klu noopiter
[join $nodeset \n]
vsupply vdd 0 {vdd}
vlow quiet 0 0
$supply
xcontroller [lmap port $ports {
    expr {$port eq "VDD" ? "vctrl_in" : $port eq "VSS" ? "0" : $port in {clk clk_fine rst_n up high low} ? "quiet" : $port}
}] weirlane_ctrl
.control
op
let leakage = i(vmeter) * 1e6
echo controller_leakage_ua = \$&leakage
rusage time
.endc
.end"
close $deck

# the kit's .spiceinit, which loads PSP103, names its OSDI files through PDK
if {![info exists env(SPICE_USERINIT_DIR)]} { puts stderr "SPICE_USERINIT_DIR is not set (it holds the kit's .spiceinit)"; exit 1 }
set env(PDK) ihp-sg13g2
set status [catch {exec ngspice -b [file join $folder leakage.sp] > [file join $folder leakage.log] 2>@1} message]
set channel [open [file join $folder leakage.log]]
set log [read $channel]
close $channel
if {$status} { puts stderr "ngspice failed: $message"; exit 1 }
set fault [spice_log_fault $log]
if {$fault ne ""} {
    puts stderr "ngspice: $fault"
    exit 1
}
if {![regexp -line {^controller_leakage_ua = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $log -> value]} {
    puts stderr "no leakage in [file join $folder leakage.log]"
    exit 1
}
# The operating point puts ngspice's gmin (1e-12 S) across every device junction, about 1 pA a
# node at 1.2 V in either sign, so a current within 1 nA of zero is below the run's resolution and
# is printed as solved. A current further below zero is pushed into the supply: refused.
set resolution_ua 1e-3
if {$value < -$resolution_ua} { puts stderr "supply current $value uA is not drawn from the supply"; exit 1 }
if {$value < $resolution_ua} { puts stderr "note: supply current $value uA is within the run's resolution of $resolution_ua uA" }
puts "controller_leakage_ua = [format %.4g $value]"
