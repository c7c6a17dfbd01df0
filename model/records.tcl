#!/usr/bin/env tclsh
# usage: tclsh model/records.tcl TABLES DOC

set model_dir [file dirname [file normalize [info script]]]
set root [file dirname $model_dir]
source [file join $model_dir measure.tcl]

if {[llength $argv] != 2} {
  puts stderr "usage: tclsh model/records.tcl TABLES DOC"
  exit 2
}
lassign [lmap path $argv {file normalize $path}] tables doc
set work [file join $root build model records]
file mkdir $work

# 3-sigma main comparator offset of the 30-sample run, and the split of a 3-sigma difference
# between two comparators of that sigma
set three_sigma 11.0e-3
set split [expr {3 * 3.60e-3 / sqrt(2.0)}]

# name, scenario, vref, range, load, main, high and low offsets, settle and record in us
set runs {}
foreach load {0.5e-3 4e-3 8e-3} {
  foreach sign {1 -1} {
    set offset [expr {$sign * $three_sigma}]
    lappend runs [list "limit_[expr {$load * 1e3}]ma_[expr {$sign > 0 ? "plus" : "minus"}]" \
      steady 0.9 3 $load $offset 0.0 0.0 10.0 40.0]
  }
}
foreach {name main high low} [list \
    window_low_3sigma $three_sigma $three_sigma [expr {-$three_sigma}] \
    window_high_3sigma [expr {-$three_sigma}] [expr {-$three_sigma}] $three_sigma \
    window_low_split $split $split [expr {-$split}] \
    window_high_split [expr {-$split}] [expr {-$split}] $split] {
  lappend runs [list $name steady 0.7 0 4e-3 $main $high $low 10.0 40.0]
}
lappend runs [list traffic traffic 0.9 3 1e-3 0.0 0.0 0.0 0.0 1000.0]

# compile once per run, because Icarus takes the parameters at elaboration
set sources [list [file join $root rtl weirlane_ctrl.sv] [file join $root rtl weirlane_clock_gate.sv] \
  [file join $model_dir weirlane_model.sv] [file join $model_dir record_tb.sv]]
foreach run $runs {
  lassign $run name scenario vref range load main high low settle record
  set parameters {}
  foreach {key value} [list TABLES "\"$tables\"" LOG "\"[file join $work $name.txt]\"" \
      SCENARIO "\"$scenario\"" VREF $vref RANGE $range LOAD $load OFFSET_MAIN $main \
      OFFSET_HIGH $high OFFSET_LOW $low SETTLE_US $settle RECORD_US $record SEED 1] {
    lappend parameters -P record_tb.$key=$value
  }
  if {[catch {exec iverilog -g2012 -s record_tb {*}$parameters -o [file join $work $name.vvp] \
      {*}$sources 2>@1} message]} {
    puts stderr "error: the model does not compile: $message"
    exit 1
  }
}

# two runs at a time, the longest first
set queue [lsort -real -decreasing -index 9 $runs]
set running {}
set status [dict create]
set cpu [dict create]

proc start {run} {
  global work running
  set name [lindex $run 0]
  set pipe [open "| /usr/bin/time -f {cpu %U} vvp -n [file join $work $name.vvp] 2>@1"]
  fconfigure $pipe -blocking 0
  dict set running $pipe [list $name ""]
  fileevent $pipe readable [list collect $pipe]
}

proc collect {pipe} {
  global running status cpu done
  lassign [dict get $running $pipe] name text
  append text [read $pipe]
  if {![eof $pipe]} {
    dict set running $pipe [list $name $text]
    return
  }
  fconfigure $pipe -blocking 1
  set failed [catch {close $pipe}]
  dict unset running $pipe
  dict set status $name [expr {$failed ? "failed: [string trim $text]" : "ok"}]
  if {[regexp -line {^cpu (\S+)$} $text -> seconds]} { dict set cpu $name $seconds }
  set done 1
}

while {[llength $queue] || [dict size $running]} {
  while {[llength $queue] && [dict size $running] < 2} {
    start [lindex $queue 0]
    set queue [lrange $queue 1 end]
  }
  vwait done
}

# statistics
set results [dict create]
set failures {}
foreach run $runs {
  lassign $run name scenario vref range load main high low settle record
  if {[dict get $status $name] ne "ok"} {
    lappend failures "$name: the model run [dict get $status $name]"
    continue
  }
  if {[catch {
    set events [measure::events [measure::read_text [file join $work $name.txt]]]
    if {$scenario eq "traffic"} {
      set stats [measure::traffic_stats $events $vref]
    } else {
      set stats [measure::limit_stats $events [expr {$settle * 1e-6}]]
    }
  } message]} {
    lappend failures "$name: $message"
    continue
  }
  dict set results $name [list $run $stats [dict get $cpu $name]]
}

# document
proc table {heading rows} {
  set widths {}
  foreach column [lindex [concat [list $heading] $rows] 0] { lappend widths 0 }
  foreach row [concat [list $heading] $rows] {
    set i 0
    foreach cell $row {
      lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
      incr i
    }
  }
  set rule [join [lmap width $widths {string repeat = $width}] "  "]
  set text [list $rule]
  foreach row [concat [list $heading] [list RULE] $rows] {
    if {$row eq "RULE"} { lappend text $rule; continue }
    set i 0
    lappend text [string trimright [join [lmap cell $row {
      set cell [format %-*s [lindex $widths $i] $cell]; incr i; set cell}] "  "]]
  }
  lappend text $rule
  return [join $text \n]
}

set limit_rows {}
set window_rows {}
set traffic_rows {}
set verdicts {}
foreach run $runs {
  set name [lindex $run 0]
  if {![dict exists $results $name]} { continue }
  lassign [dict get $results $name] run stats seconds
  lassign $run name scenario vref range load main high low settle record
  if {$scenario eq "steady"} {
    set row [list [format %.1f [expr {$load * 1e3}]] [format %+.2f [expr {$main * 1e3}]] \
      [format %.2f [dict get $stats amplitude_mv]] [format %.1f [dict get $stats period_ns]] \
      [format %.1f [dict get $stats bursts_per_ms]] $seconds]
    if {[string match limit* $name]} {
      lappend limit_rows $row
      if {[dict get $stats bursts_per_ms] > 0} {
        lappend failures "$name: steady fine tuning bursts ([format %.1f [dict get $stats bursts_per_ms]] per ms)"
      }
    } else {
      lappend window_rows [linsert [lreplace $row 0 0] 1 [format %+.2f [expr {$high * 1e3}]] \
        [format %+.2f [expr {$low * 1e3}]]]
      if {[dict get $stats bursts_per_ms] > 0} {
        lappend verdicts "$name: [format %.1f [dict get $stats bursts_per_ms]] bursts per ms in steady fine tuning"
      }
    }
  } else {
    lappend traffic_rows [list [format %.0f $record] [dict get $stats active_periods] \
      [dict get $stats load_edges] [format %.3f [dict get $stats wake_us]] \
      [format %.1f [dict get $stats undershoot_mv]] [format %.1f [dict get $stats overshoot_mv]] \
      [format %.2f [dict get $stats parked_mv]] [format %.1f [dict get $stats bursts_per_ms]] $seconds]
  }
}

set header_line [lindex [split [measure::read_text [file join $tables array.txt]] \n] 0]
if {![regexp {^# generated by model/tables.tcl from (\S+)$} $header_line -> source_header]} {
  puts stderr "error: array.txt does not name its header"
  exit 1
}
set text [list \
  ".. generated by model/records.tcl from the tables in $tables, made from $source_header" \
  "" \
  "Long records on the model" \
  "=========================" \
  "" \
  "These records run on the real-number model alone (model/weirlane_model.sv with the controller's" \
  "RTL), in Icarus, from the tables of the typical corner in model/tables. No transistor run" \
  "stands behind them. Every run uses seed 1, CLK_FAST at 250 MHz and CLK_FINE at 125 MHz." \
  "" \
  "Fine-tuning limit cycle" \
  "-----------------------" \
  "" \
  "The load is held from EN on. The statistics cover 10 us to 50 us after EN, in fine tuning. The amplitude is the largest peak-to-peak VOUT of any microsecond, the\
period is twice the mean time between reversals of the captured main comparator decision, and\
the main comparator offset is applied at plus and minus three sigma (VREF 0.9 V, range code 11)." \
  "" \
  [table {{Load (mA)} {Main offset (mV)} {Amplitude (mV)} {Period (ns)} {Bursts per ms} {CPU (s)}} $limit_rows] \
  "" \
  "Window with the main offset" \
  "---------------------------" \
  "" \
  "The main and both window comparator offsets are applied together at VREF 0.7 V with range code 00\
and 4 mA. The 3-sigma rows put each comparator at three sigma in the direction that closes the\
window on one side. The split rows put three sigma of the main-to-window difference (15.3 mV)\
half on each comparator." \
  "" \
  [table {{Main (mV)} {HIGH (mV)} {LOW (mV)} {Amplitude (mV)} {Period (ns)} {Bursts per ms} {CPU (s)}} $window_rows] \
  "" \
  "Lane traffic" \
  "------------" \
  "" \
  "EN is parked for 2 to 20 us and active for 2 to 10 us per load level, with 4 to 12 load levels\
of 1 to 8 mA (100 ns ramps) per active period, drawn with seed 1. Excursions are taken while\
READY is high, and the parked VOUT from 1 us after EN falls. EN to READY covers the wake-up, its\
burst and the guard." \
  "" \
  [table {{Length (us)} {Active periods} {Load edges} {Worst EN to READY (us)} {Undershoot (mV)} {Overshoot (mV)} {Parked VOUT (mV)} {Bursts per ms} {CPU (s)}} $traffic_rows] \
  "" \
  "Findings and failures" \
  "---------------------" \
  ""]
if {[llength $verdicts] == 0 && [llength $failures] == 0} {
  lappend text "Every run completed, and no steady fine-tuning run burst."
}
foreach line [concat $verdicts $failures] { lappend text "- $line" }
set handle [open $doc w]
puts $handle [join $text \n]
close $handle
puts [join $text \n]
exit [expr {[llength $failures] ? 1 : 0}]
