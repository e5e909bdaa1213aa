#!/usr/bin/env tclsh
# Draws the datasheet plots from the runs of the last `signoff run`, with gnuplot.
# Usage: tclsh doc/plots.tcl   (from the project root)

lappend auto_path [file join [file dirname [info script]] .. meas]
package require meas 1.0

set runs build/signoff/argil/spec
set out doc

proc run_folder {bench point} {
    global runs
    set folder [file join $runs $bench $point]
    if {![file isdirectory $folder]} {
        error "plots: no run $folder, run signoff first"
    }
    return $folder
}

proc gnuplot {script} {
    set pipe [open "|gnuplot 2>@1" w]
    puts $pipe $script
    close $pipe
}

# wake frame at 1 mV: SLICE and IRQ
set table [meas::read_table [file join [run_folder wake tt_amp_0.001] wake.dat]]
set f [open build/wake_1mv.txt w]
foreach t [meas::column $table time] s [meas::column $table v(slice)] i [meas::column $table v(irq)] {
    puts $f "[expr {$t * 1e3}] $s [expr {$i + 2.2}]"
}
close $f
gnuplot "
set terminal png size 800,300
set output '$out/wake_1mv.png'
set xlabel 'time after EN (ms)'
set ylabel 'V'
set yrange \[-0.2:4.2\]
set key outside right
plot 'build/wake_1mv.txt' using 1:2 with lines title 'SLICE', '' using 1:3 with lines title 'IRQ + 2.2 V'
"

# VGA output envelope against input level
set table [meas::read_table [file join [run_folder envelope tt] envelope.dat]]
set t [meas::column $table time]
set vin [meas::column $table vin]
set vout [meas::column $table vout]
set f [open build/envelope.txt w]
foreach stop {1e-3 2e-3 3e-3 4e-3 5.2e-3} {
    set start [expr {$stop - 200e-6}]
    puts $f "[expr {[meas::envelope $t $vin $start $stop] * 1e3}] [expr {[meas::envelope $t $vout $start $stop] * 1e3}]"
}
close $f
gnuplot "
set terminal png size 500,350
set output '$out/envelope.png'
set logscale x
set xlabel 'input peak (mV)'
set ylabel 'VGA output envelope (mV)'
set yrange \[0:60\]
set grid
plot 'build/envelope.txt' using 1:2 with linespoints notitle
"
