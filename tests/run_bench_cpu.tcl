#!/usr/bin/env tclsh
# runs the bench cpu report on sign-off folders with known times

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases bench_cpu]
set script [file join $root scripts bench_cpu.tcl]

# case, expected failure, expected lines (bench, runs, cpu min, longest min); a command bench's
# own deck logs and its table runs count, a flow's logs do not
set table {
    known           0 {{wake 2 3.0 2.0} {step 2 16.0 10.0} {flow 1 0.0 0.0} {total {} 19.0 10.0}}
    known_swapped   0 {{wake 2 3.0 2.0} {step 2 16.0 10.0} {flow 1 0.0 0.0} {total {} 19.0 10.0}}
    no_time         1 {}
    no_time_command 1 {}
    garbled       1 {}
    empty         1 {}
    missing       1 {}
}

set passed 0
set failed 0
foreach {name expect_failure rows} $table {
    set status [catch {exec tclsh $script [file join $cases $name] 2>@1} output]
    set problems {}
    if {$status != $expect_failure} {
        lappend problems [expr {$status ? "failed: $output" : "passed where it must fail"}]
    }
    foreach row $rows {
        lassign $row bench runs minutes longest
        set pattern "^[format %-12s $bench] +$runs +[string map {. \\.} $minutes] +[string map {. \\.} $longest]"
        if {![regexp -line -- $pattern $output]} {
            lappend problems "no line '$bench $runs $minutes $longest'"
        }
    }
    if {[llength $rows] && ![regexp -line {^budget: total 19\.0 of 220 cpu min \(within\)} $output]} {
        lappend problems "no budget line"
    }
    if {[llength $problems]} {
        puts "FAIL $name: [join $problems {; }]"
        incr failed
    } else {
        incr passed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed != 0}]
