# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/power_array.tcl
# run from the project root; writes build/layout/power_array.gds

set out build/layout
file mkdir $out

# row frame in um, y from the bottom of the row's vss rail
set row_pitch 10.6
set rows 8
set y_nmos_coarse 2.195
set y_nmos_fine 3.045
set y_ena 3.9
set y_code 4.5
set y_driver_gate 5.1
set y_driver_drain 5.47
set y_vin 7.5
set y_power 9.4
set y_vout 10.3
set well_bottom 4.9
set well_top 10.05

# slot widths in um
set coarse_pitch 10.2
set fine_pitch 3.4
set dummy_pitch 2.4

# Rails and straps are sized to the SG13G2 Process Specification, section 2.15
# (Maximum Current Densities): 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal4,
# 0.4 mA a via. A row carries at most 3.75 mA of the 30 mA target, and each
# Metal4 strap at most a third of the array.
set rail 1.2
set strap 6.4

# The vin straps sit where neither row order has a Metal3 gate line across
# the vin rail. The vout rail has no gate line across it.
set vin_straps {14.76 38.56 62.36 86.16}
set vout_straps {26.66 50.46 74.26}

# boxes on the 5 nm grid, rounded rather than truncated so that a via keeps its 0.2 um
proc grid {value} {
    return [expr {round($value * 200)}]i
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc via_at {kind x y {w 0.2} {h 0.2}} {
    box values [grid [expr {$x - $w/2}]] [grid [expr {$y - $h/2}]] \
        [grid [expr {$x + $w/2}]] [grid [expr {$y + $h/2}]]

    # the kit's via procedures read the box in internal units
    set saved [units]
    units internal
    sg13g2::${kind}_draw
    units {*}$saved
}

# via1 and via2 stacked, with Metal2 grown to its minimum area
proc stack_at {x y} {
    via_at via1 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via_at via2 $x $y
}

proc device {kind args} {
    global devices
    set key [list $kind {*}$args]
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sg13g2::sg13_lv_$kind \
            guard 0 viasrc 0 viadrn 0 viagate 0 doports 0 {*}$args]
    }
    return $devices($key)
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# power device with its gate bar on top, sources down to the vin rail and
# drains up to the vout rail; returns the x of its gate tap
proc power_device {x base fingers} {
    global y_power y_vin rail y_vout
    place [device pmos w 0.62 l 0.15 nf $fingers topc 1 botc 0 conn_gates 1 viadrn 100] $x [expr {$base + $y_power}]
    set y [expr {$base + $y_power}]
    for {set j 0} {$j <= $fingers} {incr j} {
        set cx [expr {$x - 0.265 * $fingers + 0.53 * $j}]
        if {$j % 2} {
            rect m1 [expr {$cx - 0.13}] [expr {$base + $y_vin + $rail - 0.1}] [expr {$cx + 0.13}] [expr {$y - 0.2}]
        } else {
            rect m2 [expr {$cx - 0.1}] [expr {$y - 0.3}] [expr {$cx + 0.1}] [expr {$base + $y_vout + 0.3}]
        }
    }

    # gate tap beyond the last contact, clear of the drain straps
    set tap [expr {$x + 0.265 * $fingers + 0.55}]
    rect m1 $x [expr {$y + 0.355}] [expr {$tap + 0.15}] [expr {$y + 0.515}]
    return $tap
}

# nand2 driver centred on x; returns the x of its output column
proc driver {x base pcode ncode} {
    global y_nmos_coarse y_nmos_fine y_ena y_code y_driver_gate y_driver_drain y_vin

    # nmos stack: vss, ena finger, stack node, code finger, output
    if {$ncode > 1} {
        set y [expr {$base + $y_nmos_coarse}]
        set bottom [expr {$y - 1.025}]
    } else {
        set y [expr {$base + $y_nmos_fine}]
        set bottom [expr {$y - 0.175}]
        rect m1 [expr {$x - 0.13}] [expr {$bottom - 0.3}] [expr {$x + 0.13}] [expr {$bottom + 0.1}]
    }
    place [device nmos w $ncode l 0.13 nf 2 topc 1 botc 0 conn_gates 0] $x $y
    rect m1 [expr {$x - 0.64}] [expr {$base + 0.4}] [expr {$x - 0.38}] [expr {$bottom + 0.1}]
    set output [expr {$x + 0.51}]
    stack_at $output [expr {$y - 0.095}]
    rect m1 [expr {$output - 0.13}] [expr {$y - 0.395}] [expr {$output + 0.13}] [expr {$y - 0.015}]

    # gate stubs to the ena track and the code strap
    set pad [expr {$base + $y_nmos_coarse + 1.045}]
    rect m1 [expr {$x - 0.385}] $pad [expr {$x - 0.125}] [expr {$base + $y_ena}]
    via_at via1 [expr {$x - 0.255}] [expr {$base + $y_ena}]
    rect m1 [expr {$x + 0.125}] $pad [expr {$x + 0.385}] [expr {$base + $y_code}]
    via_at via1 [expr {$x + 0.255}] [expr {$base + $y_code}]
    rect m2 [expr {$x + 0.155}] [expr {$base + $y_code - 0.15}] [expr {$x + 1.0}] [expr {$base + $y_code + 0.15}]

    # pmos pair with gates at the bottom, ena on the left and code on the right
    set gate [expr {$base + $y_driver_gate}]
    set left [expr {$x - 0.9}]
    set right [expr {$x + 0.9}]
    place [device pmos w 0.3 l 0.13 nf 1 topc 0 botc 1] $left [expr {$gate + 0.275}]
    if {$pcode > 1} {
        place [device pmos w $pcode l 0.13 nf 1 topc 0 botc 1] $right [expr {$gate + 1.125}]
    } else {
        place [device pmos w $pcode l 0.13 nf 1 topc 0 botc 1] $right [expr {$gate + 0.275}]
    }
    rect m1 [expr {$left - 0.13}] [expr {$base + $y_ena}] [expr {$left + 0.13}] $gate
    via_at via1 $left [expr {$base + $y_ena}]
    rect m1 [expr {$right - 0.13}] [expr {$base + $y_code}] [expr {$right + 0.13}] $gate
    via_at via1 $right [expr {$base + $y_code}]

    # drains joined on Metal2, sources up to the vin rail
    set drain [expr {$base + $y_driver_drain}]
    foreach column [list [expr {$left - 0.255}] [expr {$right - 0.255}]] {
        via_at via1 $column $drain
        rect m1 [expr {$column - 0.13}] [expr {$drain - 0.08}] [expr {$column + 0.13}] [expr {$drain + 0.32}]
    }
    rect m2 [expr {$left - 0.355}] [expr {$drain - 0.15}] [expr {$right - 0.155}] [expr {$drain + 0.15}]
    via_at via2 $output $drain
    foreach source [list [expr {$left + 0.255}] [expr {$right + 0.255}]] {
        rect m1 [expr {$source - 0.13}] [expr {$drain - 0.08}] [expr {$source + 0.13}] [expr {$base + $y_vin + 0.1}]
    }
    return $output
}

# one unit: driver, power device and the Metal3 gate line between them
proc unit {x0 base kind} {
    global y_nmos_coarse y_nmos_fine y_power y_code
    if {$kind eq "coarse"} {
        set power_x [expr {$x0 + 5.05}]
        set tap [power_device $power_x $base 16]
        set output [driver $power_x $base 2 2]
    } else {
        set power_x [expr {$x0 + 1.4}]
        set tap [power_device $power_x $base 1]
        set output [driver [expr {$power_x + 0.305}] $base 0.3 0.3]
    }
    set y_tap [expr {$base + $y_power + 0.435}]
    stack_at $tap $y_tap
    set y_low [expr {$base + ($kind eq "coarse" ? $y_nmos_coarse : $y_nmos_fine) - 0.095}]
    rect m3 [expr {$output - 0.15}] [expr {$y_low - 0.15}] [expr {$output + 0.15}] [expr {$y_tap + 0.15}]
    rect m3 [expr {min($output, $tap) - 0.15}] [expr {$y_tap - 0.15}] [expr {max($output, $tap) + 0.15}] [expr {$y_tap + 0.15}]

    # code input, labelled on its Metal2 strap
    set x [expr {($kind eq "coarse" ? $power_x : $power_x + 0.305) + 0.6}]
    return [list $x [expr {$base + $y_code}]]
}

# edge dummy: every terminal on vin, gate bar tied down to the vin rail
proc dummy {x0 base} {
    global y_power y_vin rail
    set x [expr {$x0 + 1.1}]
    set y [expr {$base + $y_power}]
    place [device pmos w 0.62 l 0.15 nf 2 topc 1 botc 0 conn_gates 1] $x $y
    foreach cx [list [expr {$x - 0.53}] $x [expr {$x + 0.53}]] {
        rect m1 [expr {$cx - 0.13}] [expr {$base + $y_vin + $rail - 0.1}] [expr {$cx + 0.13}] [expr {$y - 0.2}]
    }
    rect m1 $x [expr {$y + 0.355}] [expr {$x + 1.16}] [expr {$y + 0.515}]
    rect m1 [expr {$x + 0.9}] [expr {$base + $y_vin + $rail - 0.1}] [expr {$x + 1.16}] [expr {$y + 0.515}]
}

load power_array

# slot order: a fine unit after every two coarse units, reversed on odd rows so
# that both populations share the array's centroid
set width [expr {2 * $dummy_pitch + 8 * $coarse_pitch + 4 * $fine_pitch}]
set top [expr {$rows * $row_pitch}]
set coarse 0
set fine 0
for {set row 0} {$row < $rows} {incr row} {
    set base [expr {$row * $row_pitch}]
    set pattern {c c f c c f c c f c c f}
    if {$row % 2} {set pattern [lreverse $pattern]}

    dummy 0 $base
    set x $dummy_pitch
    foreach slot $pattern {
        if {$slot eq "c"} {
            set pin [unit $x $base coarse]
            set port c$coarse
            incr coarse
            set x [expr {$x + $coarse_pitch}]
        } else {
            set pin [unit $x $base fine]
            set port f$fine
            incr fine
            set x [expr {$x + $fine_pitch}]
        }
        box values [grid [lindex $pin 0]] [grid [lindex $pin 1]] [grid [lindex $pin 0]] [grid [lindex $pin 1]]
        label $port c m2
    }
    dummy $x $base

    # vss rail with substrate taps
    rect m1 -1.6 $base $width [expr {$base + 0.8}]
    rect psd 0.3 [expr {$base + 0.15}] [expr {$width - 0.3}] [expr {$base + 0.65}]
    rect psc 0.5 [expr {$base + 0.32}] [expr {$width - 0.5}] [expr {$base + 0.48}]
    via_at via1 -1.3 [expr {$base + 0.4}] 0.4 0.4

    # ena track
    rect m2 0.2 [expr {$base + $y_ena - 0.15}] [expr {$width + 1.0}] [expr {$base + $y_ena + 0.15}]
    via_at via2 [expr {$width + 0.8}] [expr {$base + $y_ena}]

    # vin rail on Metal1 and Metal2, with well taps
    set y1 [expr {$base + $y_vin}]
    set y2 [expr {$y1 + $rail}]
    rect m1 -0.3 $y1 [expr {$width + 0.3}] $y2
    rect m2 -0.3 $y1 [expr {$width + 0.3}] $y2
    rect nsd 0.3 [expr {$y1 + 0.3}] [expr {$width - 0.3}] [expr {$y1 + 0.9}]
    rect nsc 0.5 [expr {$y1 + 0.52}] [expr {$width - 0.5}] [expr {$y1 + 0.68}]
    foreach offset {0.25 0.95} {
        via_at via1 [expr {$width / 2}] [expr {$y1 + $offset}] [expr {$width - 0.4}] 0.2
    }
    foreach x $vin_straps {
        via_at via2 $x [expr {($y1 + $y2) / 2}] [expr {$strap - 0.8}] [expr {$rail - 0.3}]
        via_at via3 $x [expr {($y1 + $y2) / 2}] [expr {$strap - 0.8}] [expr {$rail - 0.3}]
    }

    # vout rail on Metal2
    set y1 [expr {$base + $y_vout}]
    set y2 [expr {$y1 + $rail}]
    rect m2 -0.3 $y1 [expr {$width + 0.3}] $y2
    foreach x $vout_straps {
        via_at via2 $x [expr {($y1 + $y2) / 2}] [expr {$strap - 0.8}] [expr {$rail - 0.3}]
        via_at via3 $x [expr {($y1 + $y2) / 2}] [expr {$strap - 0.8}] [expr {$rail - 0.3}]
    }

    rect nwell -0.3 [expr {$base + $well_bottom}] [expr {$width + 0.3}] [expr {$base + $well_top}]
}

# Metal4 straps, ena and vss columns
set height [expr {$top + 1.0}]
foreach x [concat $vin_straps $vout_straps] {
    rect m4 [expr {$x - $strap / 2}] 0 [expr {$x + $strap / 2}] $height
}
rect m3 [expr {$width + 0.6}] 0 [expr {$width + 1.0}] $top
rect m2 -1.6 0 -1.0 $top

# ports
proc port_label {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}
port_label vin m4 [lindex $vin_straps 0] [expr {$top / 2}]
port_label vout m4 [lindex $vout_straps 0] [expr {$top / 2}]
port_label vss m2 -1.3 [expr {$top / 2}]
port_label ena m3 [expr {$width + 0.8}] [expr {$top / 2}]

select top cell
puts "power_array [box values] um"
gds write $out/power_array.gds
quit -noprompt
