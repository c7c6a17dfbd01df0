#!/usr/bin/env tclsh
# usage: tclsh model/step.tcl TABLES

set model_dir [file dirname [file normalize [info script]]]
set root [file dirname $model_dir]
source [file join $model_dir measure.tcl]

if {[llength $argv] != 1} {
  puts stderr "usage: tclsh model/step.tcl TABLES"
  exit 2
}
set tables [file normalize [lindex $argv 0]]
foreach name {array.txt comparator.txt window.txt output.txt powerdown.txt} {
  if {![file readable [file join $tables $name]]} {
    puts stderr "error: no $name in $tables"
    exit 1
  }
}
# one folder a run: the step bench runs this at every corner at once
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
  set work [file join $env(SIGNOFF_DIR) model_step]
} else {
  set work [file join [pwd] build model step]
}
file mkdir $work
set record [file join $work step.txt]
file delete $record

# model and controller in Icarus
set sources [list [file join $root rtl weirlane_ctrl.sv] [file join $root rtl weirlane_clock_gate.sv] \
  [file join $model_dir weirlane_model.sv] [file join $model_dir step_tb.sv]]
set image [file join $work step.vvp]
if {[catch {exec iverilog -g2012 -s step_tb -P step_tb.TABLES="$tables" -P step_tb.RECORD="$record" \
    -o $image {*}$sources 2>@1} message]} {
  puts stderr "error: the model does not compile: $message"
  exit 1
}
set started [clock milliseconds]
if {[catch {exec vvp -n $image} output]} {
  puts stderr "error: the model run failed: $output"
  exit 1
}
puts "model run: [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
if {![regexp -line {^vin = (\S+)$} $output -> vin]} {
  puts stderr "error: the model run printed no vin"
  exit 1
}

# figures
if {[catch {
  set rows [measure::record [measure::read_text $record]]
  set figures [measure::step_figures $rows $vin 0.85e-6 1.75e-6 1.95e-6]
} message]} {
  puts stderr "error: $message"
  exit 1
}
foreach {name value} $figures {
  puts "model_$name = [format %.4f $value]"
}
