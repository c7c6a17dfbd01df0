namespace eval measure {}

proc measure::read_text {path} {
  if {![file readable $path]} { error "cannot read $path" }
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

proc measure::number {text what} {
  if {![string is double -strict $text] || [string match -nocase *nan* $text]
      || [string match -nocase *inf* $text]} {
    error "$what is not a number: '$text'"
  }
  return [expr {double($text)}]
}

proc measure::header_vdd {text} {
  if {![regexp -line {^\.param\s+vdd\s*=\s*(\S+)\s*$} $text -> value]} {
    error "no .param vdd in the corner header"
  }
  set vdd [measure::number $value vdd]
  if {$vdd < 0.5 || $vdd > 2.0} { error "vdd $vdd is out of range" }
  return $vdd
}

# columns of a wrdata file written with wr_singlescale and wr_vecnames
proc measure::columns {text names} {
  set lines [split [string trim $text] \n]
  if {[llength $lines] < 3} { error "the table holds no data" }
  set heading [lindex $lines 0]
  set index {}
  foreach name $names {
    set at [lsearch -exact $heading $name]
    if {$at < 0} { error "no column $name" }
    lappend index $at
  }
  set rows {}
  foreach line [lrange $lines 1 end] {
    if {[llength $line] != [llength $heading]} { error "garbled row: '$line'" }
    set row {}
    foreach at $index { lappend row [measure::number [lindex $line $at] "a table value"] }
    lappend rows $row
  }
  return $rows
}

# unit currents against vds, sorted by vds, checked for span, sign and the 16:1 ratio
proc measure::array_rows {text vdd} {
  set rows [lsort -real -index 0 [measure::columns $text {vds fine coarse off}]]
  if {[lindex $rows 0 0] > 1e-6 || [lindex $rows end 0] < $vdd - 1e-6} {
    error "the vds sweep does not span 0 to $vdd"
  }
  set previous -1
  foreach row $rows {
    lassign $row vds fine coarse off
    if {$vds > 0.05 && ($fine <= 0 || $coarse <= 0)} { error "no unit current at vds $vds" }
    if {$fine < $previous - 1e-9} { error "the fine unit current falls with vds at $vds" }
    set previous $fine
    if {$vds > 0.1} {
      set ratio [expr {$coarse / $fine}]
      if {$ratio < 12 || $ratio > 20} { error "coarse to fine ratio $ratio at vds $vds" }
    }
  }
  return $rows
}

proc measure::comparator_rows {text} {
  if {![regexp -line {^trip_v\s+(\S+)$} $text -> trip]} { error "no comparator trip" }
  if {![regexp -line {^inner_trip_v\s+(\S+)$} $text -> inner]} { error "no inner trip" }
  set trip [measure::number $trip "the trip"]
  set inner [measure::number $inner "the inner trip"]
  if {abs($trip) > 0.02} { error "comparator trip $trip V is out of range" }
  set rows {}
  foreach {-> overdrive delay} [regexp -all -inline -line {^delay_row\s+(\S+)\s+(\S+)$} $text] {
    set overdrive [expr {1e-3 * [measure::number $overdrive "an overdrive"]}]
    set delay [expr {1e-9 * [measure::number $delay "a delay"]}]
    if {$overdrive <= 0 || $delay <= 0 || $delay > 4e-9} {
      error "delay $delay s at overdrive $overdrive V is out of range"
    }
    lappend rows [list $overdrive $delay]
  }
  if {[llength $rows] < 3} { error "fewer than three delay rows" }
  set rows [lsort -real -index 0 $rows]
  return [list $trip $inner $rows]
}

proc measure::ladder_rows {text level} {
  set rows {}
  foreach code {0 1 2 3} {
    if {![regexp -line "^ladder_row $code\\s+(\\S+)\\s+(\\S+)$" $text -> out ref]} {
      error "no ladder row for code $code"
    }
    set out [expr {[measure::number $out "a tap voltage"] / $level}]
    set ref [expr {[measure::number $ref "a tap voltage"] / $level}]
    if {$out < 0.95 || $out > 0.99 || $ref < 0.95 || $ref > 0.99} {
      error "ladder ratios $out and $ref for code $code are out of range"
    }
    lappend rows [list $code $out $ref]
  }
  return $rows
}

# total output capacitance from the mean current of one bank on a rising ramp
proc measure::capacitance {text swing duration banks} {
  if {![regexp -line {^bank_current_a\s+(\S+)$} $text -> current]} { error "no bank current" }
  set current [measure::number $current "the bank current"]
  if {$current >= 0} { error "the bank draws no charging current" }
  set capacitance [expr {-$banks * $current * $duration / $swing}]
  if {$capacitance < 0.5e-9 || $capacitance > 2e-9} { error "capacitance $capacitance F is out of range" }
  return $capacitance
}

proc measure::discharge_rows {text vdd} {
  set rows [lsort -real -index 0 [measure::columns $text {v-sweep sink}]]
  if {[lindex $rows end 0] < $vdd - 1e-6} { error "the discharge sweep stops short of $vdd" }
  foreach row $rows {
    lassign $row vout sink
    if {$vout > 0.1 && ($sink <= 0 || $vout / $sink > 5e3)} { error "no discharge at vout $vout" }
  }
  return $rows
}

# record of the model: rows of time, vout, vref, burst and ready, levels in volts
proc measure::record {text} {
  set rows {}
  foreach line [split $text \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} { continue }
    if {[llength $line] != 5} { error "garbled record line: '$line'" }
    set row {}
    foreach field $line { lappend row [measure::number $field "a record value"] }
    if {[llength $rows] && [lindex $row 0] <= [lindex $rows end 0]} {
      error "record time does not rise at [lindex $row 0]"
    }
    lappend rows $row
  }
  if {[llength $rows] < 2} { error "the record is empty" }
  return $rows
}

# value of one column at time t, linear between rows
proc measure::value_at {rows column t} {
  set previous {}
  foreach row $rows {
    if {[lindex $row 0] >= $t} {
      if {$previous eq ""} { return [lindex $row $column] }
      lassign [list [lindex $previous 0] [lindex $previous $column]] t0 v0
      lassign [list [lindex $row 0] [lindex $row $column]] t1 v1
      return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    set previous $row
  }
  error "no value at $t, the record ends at [lindex $rows end 0]"
}

proc measure::extreme {rows column from to which} {
  set found {}
  foreach row $rows {
    set t [lindex $row 0]
    if {$t < $from || $t > $to} { continue }
    set value [lindex $row $column]
    if {$found eq "" || ($which eq "max" ? $value > $found : $value < $found)} { set found $value }
  }
  if {$found eq ""} { error "no samples between $from and $to" }
  return $found
}

# first falling crossing of a column through level after time from, or -1
proc measure::fall_after {rows column level from} {
  set previous {}
  foreach row $rows {
    if {[lindex $row 0] > $from && $previous ne ""
        && [lindex $previous $column] > $level && [lindex $row $column] <= $level} {
      lassign [list [lindex $previous 0] [lindex $previous $column]] t0 v0
      lassign [list [lindex $row 0] [lindex $row $column]] t1 v1
      return [expr {$t0 + ($t1 - $t0) * ($v0 - $level) / ($v0 - $v1)}]
    }
    set previous $row
  }
  return -1
}

# load step figures as benches/measure/step.ctl takes them from the transistor run
proc measure::step_figures {rows vin t_rise t_fall t_end} {
  set half [expr {$vin / 2.0}]
  if {[lindex $rows end 0] < $t_end - 1e-12} { error "the record ends before the step window" }
  if {[measure::value_at $rows 4 $t_rise] < $half} {
    error "READY is low at the rising load edge, which must land in fine tuning"
  }
  if {[measure::value_at $rows 3 $t_rise] > $half || [measure::value_at $rows 3 $t_fall] > $half} {
    error "a burst is running at a load edge, which must land in fine tuning"
  }
  set burst_end [measure::fall_after $rows 3 $half $t_rise]
  if {$burst_end < $t_rise + 128e-9 || $burst_end > $t_fall} {
    error "no burst ends between the rising and the falling load edge"
  }
  set lowest [measure::extreme $rows 1 $t_rise $t_fall min]
  set highest [measure::extreme $rows 1 $t_fall $t_end max]
  set ringing_high [measure::extreme $rows 1 [expr {$burst_end - 128e-9}] $burst_end max]
  set ringing_low [measure::extreme $rows 1 [expr {$burst_end - 128e-9}] $burst_end min]
  return [list \
    undershoot_mv [expr {1e3 * ([measure::value_at $rows 2 $t_rise] - $lowest)}] \
    overshoot_mv [expr {1e3 * ($highest - [measure::value_at $rows 2 $t_fall])}] \
    ringing_mv [expr {1e3 * ($ringing_high - $ringing_low)}]]
}

# event log of model/record_tb.sv, as a dict of lists; a log without its end line is refused
proc measure::events {text} {
  set events [dict create en {} ready {} burst {} reversal {} window {} edge {}]
  set finished 0
  foreach line [split $text \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} { continue }
    set kind [lindex $line 0]
    set fields {}
    foreach field [lrange $line 1 end] { lappend fields [measure::number $field "a $kind field"] }
    switch -- $kind {
      en - reversal { set count 2 }
      ready - burst - end { set count 1 }
      window { set count 5 }
      edge { set count 3 }
      default { error "unknown log line: '$line'" }
    }
    if {[llength $fields] != $count} { error "garbled log line: '$line'" }
    if {$kind eq "end"} {
      set finished 1
      dict set events end [lindex $fields 0]
      continue
    }
    dict lappend events $kind $fields
  }
  if {!$finished} { error "the log has no end line" }
  return $events
}

# fine-tuning statistics after the settle time: peak-to-peak VOUT over the worst microsecond,
# the limit-cycle period from the captured UP reversals, and bursts per millisecond
proc measure::limit_stats {events settle} {
  set finish [dict get $events end]
  if {$finish <= $settle + 2e-6} { error "the record ends before the settle time" }
  set amplitude -1
  foreach window [dict get $events window] {
    lassign $window t low high
    if {$t - 1e-6 < $settle - 1e-12} { continue }
    set amplitude [expr {max($amplitude, $high - $low)}]
  }
  if {$amplitude < 0} { error "no VOUT window after the settle time" }
  set times {}
  foreach reversal [dict get $events reversal] {
    if {[lindex $reversal 0] >= $settle} { lappend times [lindex $reversal 0] }
  }
  if {[llength $times] < 3} { error "fewer than three UP reversals after the settle time" }
  set period [expr {2.0 * ([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
  set bursts 0
  foreach burst [dict get $events burst] {
    if {[lindex $burst 0] >= $settle} { incr bursts }
  }
  return [list amplitude_mv [expr {1e3 * $amplitude}] period_ns [expr {1e9 * $period}] \
    bursts_per_ms [expr {$bursts / (1e3 * ($finish - $settle))}]]
}

# lane traffic: worst wake-up, worst VOUT excursion while ready, parked VOUT and bursts
proc measure::traffic_stats {events vref} {
  set changes [dict get $events en]
  if {[llength $changes] < 2} { error "EN never toggles" }
  set readies [lmap ready [dict get $events ready] {lindex $ready 0}]
  set finish [dict get $events end]

  # active periods, each from an EN rise to the next fall or the end
  set periods {}
  set rise {}
  foreach change $changes {
    lassign $change t level
    if {$level == 1 && $rise eq ""} { set rise $t }
    if {$level == 0 && $rise ne ""} { lappend periods [list $rise $t]; set rise {} }
  }
  if {$rise ne ""} { lappend periods [list $rise $finish] }

  set wake_worst -1
  set settled {}
  foreach period $periods {
    lassign $period from to
    set wake {}
    foreach t $readies {
      if {$t >= $from && $t <= $to} { set wake [expr {$t - $from}]; break }
    }
    if {$wake eq ""} { error "READY never rises in the active period from $from" }
    set wake_worst [expr {max($wake_worst, $wake)}]
    lappend settled [list [expr {$from + $wake}] $to]
  }

  set low 10.0
  set high -10.0
  set parked -1
  foreach window [dict get $events window] {
    lassign $window t window_low window_high
    set start [expr {$t - 1e-6}]
    foreach span $settled {
      if {$start >= [lindex $span 0] && $t <= [lindex $span 1]} {
        set low [expr {min($low, $window_low)}]
        set high [expr {max($high, $window_high)}]
      }
    }
  }
  if {$high < 0} { error "no VOUT window while ready" }

  # parked VOUT from 2 us after EN falls
  set previous {}
  foreach period $periods {
    if {$previous ne ""} {
      set fall [lindex $previous 1]
      foreach window [dict get $events window] {
        lassign $window t window_low window_high
        if {$t - 1e-6 >= $fall + 1e-6 && $t <= [lindex $period 0]} {
          set parked [expr {max($parked, $window_high)}]
        }
      }
    }
    set previous $period
  }
  if {$parked < 0} { error "no parked window" }

  set active 0.0
  foreach span $settled { set active [expr {$active + [lindex $span 1] - [lindex $span 0]}] }
  set bursts 0
  foreach burst [dict get $events burst] {
    foreach span $settled {
      if {[lindex $burst 0] >= [lindex $span 0] && [lindex $burst 0] <= [lindex $span 1]} { incr bursts }
    }
  }
  return [list active_periods [llength $periods] load_edges [llength [dict get $events edge]] \
    wake_us [expr {1e6 * $wake_worst}] undershoot_mv [expr {1e3 * ($vref - $low)}] \
    overshoot_mv [expr {1e3 * ($high - $vref)}] parked_mv [expr {1e3 * $parked}] \
    bursts_per_ms [expr {$bursts / (1e3 * $active)}]]
}
