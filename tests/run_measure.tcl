#!/usr/bin/env tclsh
# runs every measurement case in tests/cases through ngspice and compares the printed figures

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests measure]
file mkdir $work

proc expectations {text} {
    set expected {}
    set missing {}
    foreach line [split $text \n] {
        if {[regexp {^\*\s+expect\s+(\w+)\s+(\S+)\s+(\S+)} $line -> name value tolerance]} {
            lappend expected $name $value $tolerance
        } elseif {[regexp {^\*\s+expect-missing\s+(\w+)} $line -> name]} {
            lappend missing $name
        }
    }
    return [list $expected $missing]
}

set passed 0
set failed 0
set cases [lsort [glob -nocomplain -directory [file join $root tests cases] *.sp]]
if {[llength $cases] == 0} {
    puts "no measurement cases found"
    exit 1
}

foreach case $cases {
    set name [file rootname [file tail $case]]
    set channel [open $case]
    set text [read $channel]
    close $channel
    lassign [expectations $text] expected missing
    if {[llength $expected] == 0 && [llength $missing] == 0} {
        puts "FAIL $name: the case states no expectation"
        incr failed
        continue
    }

    # the benches name the project root as $ROOT, which signoff fills in
    set deck [file join $work $name.sp]
    set channel [open $deck w]
    puts $channel [string map [list {$ROOT} $root] $text]
    close $channel
    # a failed measurement makes ngspice complain, so its exit status alone decides nothing
    catch {exec ngspice -b $deck 2>@1} output
    if {![string match "*Circuit: *" $output] || [string match "*fatal error*" $output]} {
        puts "FAIL $name: ngspice did not read the record"
        puts $output
        incr failed
        continue
    }

    set printed [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> figure value]} {
            dict lappend printed $figure $value
        }
    }
    set problems {}
    foreach {figure value tolerance} $expected {
        if {![dict exists $printed $figure]} {
            lappend problems "$figure not printed"
            continue
        }
        # a figure printed several times is compared in order against a comma list
        set values [split $value ,]
        set got [dict get $printed $figure]
        if {[llength $got] != [llength $values]} {
            lappend problems "$figure printed [llength $got] times, expected [llength $values]"
            continue
        }
        foreach want $values have $got {
            if {![string is double -strict $have] || abs($have - $want) > $tolerance} {
                lappend problems "$figure = $have, expected $want within $tolerance"
            }
        }
    }
    foreach figure $missing {
        if {[dict exists $printed $figure]} {
            lappend problems "$figure printed although the record cannot give it"
        }
    }
    if {[llength $problems]} {
        puts "FAIL $name: [join $problems {; }]"
        incr failed
    } else {
        puts "PASS $name"
        incr passed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
