#!/usr/bin/env tclsh
# prints the rows of one or more sign-off reports as a markdown table, for the README

package require json

if {$argc < 1} {
    puts stderr "usage: results_table.tcl REPORT_JSON ..."
    exit 2
}

puts "| Row | Status | Result (worst corner, netlist) |"
puts "|---|---|---|"
set rows 0
foreach path $argv {
    if {![file readable $path]} {
        puts stderr "error: no report $path"
        exit 1
    }
    set channel [open $path]
    set report [json::json2dict [read $channel]]
    close $channel
    if {![dict exists $report checks spec items]} {
        puts stderr "error: $path has no spec check"
        exit 1
    }
    foreach item [dict get $report checks spec items] {
        set name [dict get $item name]
        if {$name eq "corners"} {
            continue
        }
        set text [string map {| /} [dict get $item text]]
        puts "| $name | [dict get $item status] | $text |"
        incr rows
    }
}
if {$rows == 0} {
    puts stderr "error: the reports hold no rows"
    exit 1
}
