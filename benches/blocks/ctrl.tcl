# post of the ctrl bench: I_MAX, knee, span, gate slope, leakage and the controller's own response
lappend auto_path [file join [file dirname [info script]] .. .. meas]
package require meas 1.0
source [file join [file dirname [info script]] .. .. meas loop.tcl]

set table [meas::read_table [file join $env(SIGNOFF_DIR) ctrl.dat]]
set t [meas::column $table time]

# the current in a voltage source rings from step to step, so take a 5 us average
set envelope [lmap value [meas::smooth $t [meas::column $table i(venv)] 5e-6] {expr {abs($value)}}]
set gain [lmap value [meas::smooth $t [meas::column $table i(vgain)] 5e-6] {expr {abs($value)}}]
set gate [meas::column $table v(xdut.mg)]
set clamp [meas::column $table v(clamp)]
set vdd [lindex [lsort -real $clamp] end]

set imax [meas::mean $t $gain 80e-6 100e-6]
puts [format "imax_ua = %.4f" [expr {$imax * 1e6}]]

# the sweep, 100 us to 1.7 ms
set sweepT {}
set sweepEnv {}
set sweepGain {}
set sweepGate {}
set sweepClamp {}
foreach time $t e $envelope g $gain v $gate c $clamp {
    if {$time >= 100e-6 && $time <= 1.7e-3} {
        lappend sweepT $time
        lappend sweepEnv $e
        lappend sweepGain $g
        lappend sweepGate $v
        lappend sweepClamp $c
    }
}
set knee [meas::value_at $sweepT $sweepEnv [meas::first_crossing $sweepT $sweepClamp [expr {$vdd / 2}]]]
puts [format "knee_na = %.3f" [expr {$knee * 1e9}]]
puts [format "span_db = %.3f" [meas::span_db $sweepEnv $sweepGain $knee 2]]

# slope of the gate from the current at 50 mV (I_MAX / 60) up to the clamp, clamp released
set smallest [expr {$imax / 60}]
set freeGate {}
set freeGain {}
foreach v $sweepGate g $sweepGain c $sweepClamp {
    if {$c < $vdd / 2} {
        lappend freeGate $v
        lappend freeGain $g
    }
}
set slope [meas::gate_slope $freeGate $freeGain $smallest [expr {0.9 * $imax}]]
puts [format "slope_mv_db = %.3f" [dict get $slope mean]]
puts [format "slope_dev_pct = %.2f" [dict get $slope deviation_pct]]

# lowest gain current of the sweep, with the gate at the top of its range
puts [format "floor_pct = %.3f" [expr {[lindex [lsort -real $sweepGain] 0] / $smallest * 100}]]

# powered down from 2 ms, the gate is pulled to VDD: zero gate drive, once the diode has discharged
set leak [meas::mean $t $gain 2.9e-3 3e-3]
puts [format "leak_pa = %.3f" [expr {$leak * 1e12}]]
puts [format "leak_pct = %.4f" [expr {$leak / $smallest * 100}]]

# 63 % time of the gate after an 8 % step of IENV
set fit [meas::gain63 $t $gate 1.9e-3 1.97e-3 1.99e-3 -min_change 1e-3]
puts [format "pole_us = %.3f" [expr {[dict get $fit tau] * 1e6}]]
