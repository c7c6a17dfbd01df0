# whole-circuit runs inside a command bench: the corner header and the cells from sign-off,
# the deck's own includes written in place, and the figures that the deck prints

namespace eval lane {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc lane::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; this script runs as a sign-off command bench"
    }
    return $::env($name)
}

proc lane::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Sign-off fills in $ROOT in the decks it runs, and ngspice would not, so the includes are
# written in place with the project's path.
proc lane::expand {path} {
    variable root
    set lines {}
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> target]} {
            if {[file pathtype $target] ne "absolute"} {
                set target [file join [file dirname $path] $target]
            }
            lappend lines [expand [file normalize $target]]
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    return [join $lines \n]
}

# title line, corner header, cells, any further netlist, then the deck below its title
proc lane::deck {path {extra ""}} {
    set header [slurp [environment SIGNOFF_HEADER]]
    set netlist [environment SIGNOFF_NETLIST]
    set body [split [expand $path] \n]
    set title [lindex $body 0]
    return [join [list "* $title" $header ".include $netlist" $extra {*}[lrange $body 1 end]] \n]
}

# name = number lines of a log, the last value of each name
proc lane::figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc lane::require {found names source} {
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$source printed no $name"
        }
    }
}

# Runs the deck in the bench's folder and returns its figures. ngspice's exit status is not
# enough, because a transient that stops early still ends the control script normally.
proc lane::run {path names {extra ""}} {
    set directory [environment SIGNOFF_DIR]
    set stem [file rootname [file tail $path]]
    set deck [file join $directory $stem.sp]
    set log [file join $directory $stem.log]
    set channel [open $deck w]
    puts $channel [deck $path $extra]
    close $channel
    # the deck writes its waveform file into the run folder
    set here [pwd]
    cd $directory
    set failed [catch {exec ngspice -b $deck >& $log}]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck (see $log)"
    }
    set found [figures [slurp $log]]
    require $found $names $deck
    return $found
}
