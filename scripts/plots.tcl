#!/usr/bin/env tclsh
# draws the datasheet figures from the waveform files of a sign-off run, through gnuplot

set root [file normalize [file join [file dirname [info script]] ..]]
set runs [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build signoff weirlane spec]}]
set corner [expr {$argc > 1 ? [lindex $argv 1] : "tt"}]
set wanted [expr {$argc > 2 ? [lrange $argv 2 end] : {wake wake_zoom step ringing regulation}}]
set out [file join $root doc figures]
file mkdir $out

proc record {runs bench corner} {
    set path [file join $runs $bench $corner $bench.txt]
    if {![file exists $path]} {
        puts stderr "error: no waveform file $path; run the $bench bench at $corner first"
        exit 1
    }
    return $path
}

# columns of every file: time, then the vectors in the order the deck writes them
set figures [dict create \
    wake {
        set title "Wake-up at 1 mA, $corner"
        plot "[record $runs wake $corner]" using (\$1*1e6):2 with lines title "VOUT", \
             "" using (\$1*1e6):3 with lines title "VREF", \
             "" using (\$1*1e6):(\$4*0.1) with lines title "READY (scaled)", \
             "" using (\$1*1e6):(\$5*0.1+0.2) with lines title "BURST (scaled)"
    } \
    wake_zoom {
        set title "Wake-up at 1 mA, VOUT from 0.8 to 1.0 V, $corner"
        set yrange \[0.8:1.0\]
        plot "[record $runs wake $corner]" using (\$1*1e6):2 with lines title "VOUT", \
             "" using (\$1*1e6):3 with lines title "VREF", \
             "" using (\$1*1e6):(\$3+0.03) with lines dashtype 2 title "VREF + 30 mV", \
             "" using (\$1*1e6):(\$3-0.03) with lines dashtype 2 title "VREF - 30 mV"
    } \
    step {
        set title "Load steps 1 to 6 to 1 mA in 100 ns, $corner"
        set yrange \[0.8:1.0\]
        set y2label "load (mA)"
        set y2tics
        plot "[record $runs step $corner]" using (\$1*1e6):2 with lines title "VOUT", \
             "" using (\$1*1e6):3 with lines title "VREF", \
             "" using (\$1*1e6):(\$5*1e3) axes x1y2 with lines title "load"
    } \
    ringing {
        set title "Burst after the 1 to 6 mA step, transistors and model, $corner"
        set xrange \[0.8:1.75\]
        plot "[record $runs step $corner]" using (\$1*1e6):2 with lines title "VOUT, transistors", \
             "[file join $runs step $corner model_step step.txt]" using (\$1*1e6):2 with lines title "VOUT, model", \
             "" using (\$1*1e6):3 with lines title "VREF", \
             "[record $runs step $corner]" using (\$1*1e6):(\$4*0.05+0.75) with lines title "BURST (scaled)"
    } \
    regulation {
        set title "Regulation at 0.5, 4 and 8 mA, $corner"
        plot "[record $runs regulation $corner]" using (\$1*1e6):2 with lines title "VOUT", \
             "" using (\$1*1e6):3 with lines title "VREF", \
             "" using (\$1*1e6):(\$4*0.1+0.6) with lines title "BURST (scaled)"
    }]

foreach name $wanted {
    if {![dict exists $figures $name]} {
        puts stderr "error: no figure named $name"
        exit 1
    }
    set body [subst [dict get $figures $name]]
    set script [join [list \
        "set terminal pngcairo size 800,450 font 'sans,10'" \
        "set output '[file join $out $name.png]'" \
        "set xlabel 'time (us)'" \
        "set ylabel 'V'" \
        "set grid" \
        "set termoption noenhanced" \
        "set key bottom right" \
        $body] \n]
    if {[catch {exec gnuplot << $script} message]} {
        puts stderr "error: gnuplot failed on $name: $message"
        exit 1
    }
    puts "wrote [file join $out $name.png]"
}
