# post of the attack bench: 63% time of the gain change on the exponentiating gate, at four carrier phases
lappend auto_path [file join [file dirname [info script]] .. meas]
package require meas 1.0
source [file join [file dirname [info script]] .. meas model.tcl]

set dir $env(SIGNOFF_DIR)
set phases {0 2.5 5 7.5}

proc step_figures {path step} {
    set table [meas::read_table $path]
    set t [meas::column $table time]
    set vin [meas::column $table vin]
    set vout [meas::column $table vout]
    set gate [meas::column $table v(xdut.xctrl.mg)]

    set in0 [meas::envelope $t $vin [expr {$step - 100e-6}] $step]
    set in1 [meas::envelope $t $vin 2.3e-3 2.5e-3]
    set out0 [meas::envelope $t $vout [expr {$step - 100e-6}] $step]
    set out1 [meas::envelope $t $vout 2.3e-3 2.5e-3]
    set jump [meas::envelope $t $vout $step [expr {$step + 10e-6}]]
    set fit [meas::attack_tau $t $gate $step 2.3e-3 2.5e-3]

    # gain change in dB from the two settled states, to put the gate overshoot in dB
    set gain_db [expr {[meas::db $in1 $in0] - [meas::db $out1 $out0]}]
    return [dict create table $table in0 $in0 tau [dict get $fit tau] \
        step_db [meas::db $jump $out0] gain_db $gain_db \
        ring_db [expr {[dict get $fit overshoot] * abs($gain_db)}]]
}

set worst_spread -1
set worst_ring 0
foreach phase $phases {
    set step [expr {1.5e-3 + $phase * 1e-6}]
    set lo [step_figures [file join $dir attack_lo_$phase.dat] $step]
    set hi [step_figures [file join $dir attack_hi_$phase.dat] $step]
    set tau_lo [dict get $lo tau]
    set tau_hi [dict get $hi tau]
    set spread [expr {(max($tau_lo, $tau_hi) / min($tau_lo, $tau_hi) - 1) * 100}]
    set name [string map {. p} $phase]
    puts [format "tau_lo_%s_us = %.2f" $name [expr {$tau_lo * 1e6}]]
    puts [format "tau_hi_%s_us = %.2f" $name [expr {$tau_hi * 1e6}]]
    puts [format "spread_%s_pct = %.2f" $name $spread]
    if {$spread > $worst_spread} {
        set worst_spread $spread
        set worst [list $phase $lo $hi]
    }
    set worst_ring [expr {max($worst_ring, [dict get $lo ring_db], [dict get $hi ring_db])}]
}

# both steps at the phase with the largest spread
lassign $worst phase lo hi
puts [format "worst_phase_us = %.1f" $phase]
foreach run {lo hi} figures [list $lo $hi] {
    puts [format "in_peak_%s = %.6g" $run [dict get $figures in0]]
    puts [format "tau_%s_us = %.2f" $run [expr {[dict get $figures tau] * 1e6}]]
    puts [format "step_%s_db = %.3f" $run [dict get $figures step_db]]
    puts [format "gain_change_%s_db = %.3f" $run [dict get $figures gain_db]]
}

# clamp state and margin of the exponentiating gate over the knee, before and after the low step
set step [expr {1.5e-3 + $phase * 1e-6}]
set table [dict get $lo table]
set t [meas::column $table time]
set knee [meas::column $table knee]
set clamp [meas::column $table v(xdut.clamp)]
foreach {name t0 t1} [list 1mv [expr {$step - 100e-6}] $step 2mv 2.4e-3 2.5e-3] {
    puts [format "clamp_%s = %.3f" $name [expr {[meas::mean $t $clamp $t0 $t1] / $env(SIGNOFF_VDD)}]]
    puts [format "knee_margin_%s_mv = %.2f" $name [expr {[meas::mean $t $knee $t0 $t1] * 1e3}]]
}
puts [format "spread_pct = %.2f" $worst_spread]
puts [format "ring_db = %.3f" $worst_ring]
