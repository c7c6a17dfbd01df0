# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/extract.tcl
# run from the project root after make layout; writes build/layout/power_array.extracted.spice

set cell power_array
set out build/layout
set schematic cells/power_array.spice

proc number {text} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> value suffix]} {
        error "unreadable value $text"
    }
    if {$suffix eq ""} {return $value}
    return [expr {$value * $scale($suffix)}]
}

proc node {name} {
    return [regsub -all {[^A-Za-z0-9_]} [string trimright $name #] _]
}

# ports in the schematic's order
proc schematic_ports {path cell} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set ports {}
    set inside 0
    foreach line $lines {
        if {[regexp -nocase "^\\.subckt\\s+${cell}(\\s.*)?$" $line -> rest]} {
            set inside 1
            lappend ports {*}$rest
        } elseif {$inside && [regexp {^\+(.*)$} $line -> rest]} {
            lappend ports {*}$rest
        } elseif {$inside} {
            break
        }
    }
    if {![llength $ports]} {
        error "$path has no .subckt $cell"
    }
    return $ports
}

if {[catch {
    set ports [schematic_ports $schematic $cell]

    # flat extraction, capacitance only
    drc off
    gds read $out/$cell.gds
    if {[cellname list exists $cell] eq 0} {
        error "$out/$cell.gds holds no cell $cell"
    }
    load $cell
    select top cell
    expand
    flatten ${cell}_flat
    load ${cell}_flat
    cd $out
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $cell.magic.spice

    set handle [open $cell.magic.spice]
    set lines [split [read $handle] \n]
    close $handle

    # Fingers are merged here rather than by ext2spice merge, which keeps the
    # first finger's diffusion areas and writes M instead of w and ng.
    set order {}
    set capacitors {}
    set nets {}
    set dropped 0
    foreach line $lines {
        set line [string trim [lindex [split $line \$] 0]]
        if {[string match X* $line]} {
            set words [regexp -all -inline {\S+} $line]
            lassign [lmap one [lrange $words 1 4] {node $one}] drain gate source bulk
            set model [lindex $words 5]
            array unset values
            foreach pair [lrange $words 6 end] {
                lassign [split $pair =] key value
                set values([string tolower $key]) [number $value]
            }

            # a dummy with every terminal on one net carries nothing
            if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
                incr dropped
                continue
            }

            set key [list $model $gate $bulk [lsort [list $drain $source]] $values(w) $values(l)]
            if {![info exists fingers($key)]} {
                lappend order $key
                set fingers($key) [dict create drain $drain source $source ng 0 ad 0 as 0 pd 0 ps 0]
            }
            if {$drain ne [dict get $fingers($key) drain]} {
                foreach {a b} {ad as pd ps} {
                    lassign [list $values($a) $values($b)] values($b) values($a)
                }
            }
            dict incr fingers($key) ng
            foreach side {ad as pd ps} {
                dict set fingers($key) $side [expr {[dict get $fingers($key) $side] + $values($side)}]
            }
            lappend nets $drain $gate $source $bulk
        } elseif {[string match C* $line]} {
            lassign [regexp -all -inline {\S+} $line] name a b value
            set farads [number $value]
            set pair [lsort [list [node $a] [node $b]]]
            if {$farads > 0 && [lindex $pair 0] ne [lindex $pair 1]} {
                lappend capacitors [list {*}$pair $farads]
            }
        } elseif {[regexp {^[^.*]} $line]} {
            error "unexpected line in Magic's netlist: $line"
        }
    }

    foreach port $ports {
        if {$port ni $nets} {
            error "port $port reaches no device in the extraction"
        }
    }

    # netlist in the schematic's port order
    set handle [open $cell.extracted.spice w]
    puts $handle "* $cell, extracted by Magic with parallel fingers merged"
    puts $handle ".subckt $cell [join $ports]"
    set index 0
    foreach key $order {
        lassign $key model gate bulk pair w l
        set device $fingers($key)
        set ng [dict get $device ng]
        puts $handle [format "X%d %s %s %s %s %s w=%.6gu l=%.6gu ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu" \
            $index [dict get $device drain] $gate [dict get $device source] $bulk $model \
            [expr {$w * $ng * 1e6}] [expr {$l * 1e6}] $ng \
            [expr {[dict get $device ad] * 1e12}] [expr {[dict get $device as] * 1e12}] \
            [expr {[dict get $device pd] * 1e6}] [expr {[dict get $device ps] * 1e6}]]
        incr index
    }
    # Magic lists the capacitors in a different order on every run
    set total 0
    set index 0
    foreach capacitor [lsort $capacitors] {
        lassign $capacitor a b farads
        puts $handle [format "Cw%d %s %s %.6g" $index $a $b $farads]
        set total [expr {$total + $farads}]
        incr index
    }
    puts $handle ".ends $cell"
    close $handle

    puts [format "EXTRACTED %d devices from %d fingers, %d shorted dummies dropped, %d capacitors, %.4g fF" \
        [llength $order] [expr {[llength $nets] / 4}] $dropped [llength $capacitors] [expr {$total * 1e15}]]
} problem]} {
    puts "Error: $problem"
    exit 1
}
quit -noprompt
