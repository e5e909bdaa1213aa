# post of the attack bench: 63% time of the gain change on the exponentiating gate
lappend auto_path [file join [file dirname [info script]] .. meas]
package require meas 1.0

set dir $env(SIGNOFF_DIR)
set step 1.5e-3
set taus {}
set rings {}
foreach run {lo hi} {
    set table [meas::read_table [file join $dir attack_$run.dat]]
    set t [meas::column $table time]
    set vin [meas::column $table vin]
    set vout [meas::column $table vout]
    set gate [meas::smooth $t [meas::column $table v(xdut.xctrl.mg)] 10e-6]

    set in0 [meas::envelope $t $vin [expr {$step - 100e-6}] $step]
    set in1 [meas::envelope $t $vin 2.8e-3 3e-3]
    set out0 [meas::envelope $t $vout [expr {$step - 100e-6}] $step]
    set out1 [meas::envelope $t $vout 2.8e-3 3e-3]
    set jump [meas::envelope $t $vout $step [expr {$step + 10e-6}]]

    set fit [meas::gain63 $t $gate $step 2.5e-3 3e-3 -min_change 1e-4]
    set tau [dict get $fit tau]
    lappend taus $tau

    # gain change in dB from the two settled states, to put the gate overshoot in dB
    set gain_db [expr {[meas::db $in1 $in0] - [meas::db $out1 $out0]}]
    set ring [expr {[dict get $fit overshoot] * abs($gain_db)}]
    lappend rings $ring

    puts [format "in_peak_%s = %.6g" $run $in0]
    puts [format "tau_%s_us = %.2f" $run [expr {$tau * 1e6}]]
    puts [format "step_%s_db = %.3f" $run [meas::db $jump $out0]]
    puts [format "gain_change_%s_db = %.3f" $run $gain_db]
    puts [format "ring_%s_db = %.3f" $run $ring]

    # clamp state and margin of the exponentiating gate over the knee, before and after the step
    if {$run eq "lo"} {
        set knee [meas::column $table knee]
        set clamp [meas::column $table v(xdut.clamp)]
        foreach {name t0 t1} [list 1mv [expr {$step - 100e-6}] $step 2mv 2.9e-3 3e-3] {
            puts [format "clamp_%s = %.3f" $name [expr {[meas::mean $t $clamp $t0 $t1] / 1.8}]]
            puts [format "knee_margin_%s_mv = %.2f" $name [expr {[meas::mean $t $knee $t0 $t1] * 1e3}]]
        }
    }
}
set lo [lindex $taus 0]
set hi [lindex $taus 1]
puts [format "spread_pct = %.2f" [expr {(max($lo, $hi) / min($lo, $hi) - 1) * 100}]]
puts [format "ring_db = %.3f" [expr {max([lindex $rings 0], [lindex $rings 1])}]]
