#!/usr/bin/env tclsh
# runs every model measurement case (tests/cases/model_*.txt) through model/measure.tcl
# A case names its measurement and arguments in "#: measure", and its answer in "#: expect NAME
# VALUE TOLERANCE" lines or in "#: expect-error".

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model measure.tcl]

proc figures {kind arguments text} {
  switch -- $kind {
    step {
      return [measure::step_figures [measure::record $text] {*}$arguments]
    }
    limit {
      return [measure::limit_stats [measure::events $text] {*}$arguments]
    }
    traffic {
      return [measure::traffic_stats [measure::events $text] {*}$arguments]
    }
    array {
      set rows [measure::array_rows $text {*}$arguments]
      set middle [lindex $rows [expr {[llength $rows] / 2}]]
      return [list rows [llength $rows] fine_mid [lindex $middle 1] coarse_mid [lindex $middle 2]]
    }
    comparator {
      lassign [measure::comparator_rows $text] trip inner rows
      return [list trip $trip inner $inner rows [llength $rows] first_overdrive [lindex $rows 0 0] \
        first_delay [lindex $rows 0 1]]
    }
    ladder {
      set rows [measure::ladder_rows $text {*}$arguments]
      return [list out_3 [lindex $rows 3 1] ref_0 [lindex $rows 0 2]]
    }
    capacitance {
      return [list capacitance [measure::capacitance $text {*}$arguments]]
    }
    default {
      error "unknown measurement $kind"
    }
  }
}

set passed 0
set failed 0
set cases [lsort [glob -nocomplain -directory [file join $root tests cases] model_*.txt]]
if {[llength $cases] == 0} {
  puts "no model measurement cases found"
  exit 1
}

foreach case $cases {
  set name [file rootname [file tail $case]]
  set kind {}
  set arguments {}
  set expected {}
  set expect_error 0
  set body {}
  foreach line [split [measure::read_text $case] \n] {
    if {[regexp {^#:\s+measure\s+(\w+)\s*(.*)$} $line -> kind arguments]} {
    } elseif {[regexp {^#:\s+expect\s+(\w+)\s+(\S+)\s+(\S+)$} $line -> figure value tolerance]} {
      lappend expected $figure $value $tolerance
    } elseif {[regexp {^#:\s+expect-error} $line]} {
      set expect_error 1
    } elseif {[string match "#:*" $line]} {
      puts "FAIL $name: unreadable directive '$line'"
      incr failed
      set kind {}
      break
    } else {
      lappend body $line
    }
  }
  if {$kind eq "" || ([llength $expected] == 0 && !$expect_error)} {
    puts "FAIL $name: the case states no measurement or no expectation"
    incr failed
    continue
  }

  set status [catch {figures $kind $arguments [join $body \n]} result]
  if {$expect_error} {
    if {$status} {
      puts "pass $name: refused ($result)"
      incr passed
    } else {
      puts "FAIL $name: gave $result where an error was expected"
      incr failed
    }
    continue
  }
  if {$status} {
    puts "FAIL $name: $result"
    incr failed
    continue
  }
  set ok 1
  foreach {figure value tolerance} $expected {
    if {![dict exists $result $figure]} {
      puts "FAIL $name: no $figure"
      set ok 0
    } elseif {abs([dict get $result $figure] - $value) > $tolerance} {
      puts "FAIL $name: $figure = [dict get $result $figure], expected $value"
      set ok 0
    }
  }
  if {$ok} {
    puts "pass $name"
    incr passed
  } else {
    incr failed
  }
}

puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
