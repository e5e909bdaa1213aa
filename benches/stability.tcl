# post of the stability bench: overshoot of each loop's small-step response
lappend auto_path [file join [file dirname [info script]] .. meas]
package require meas 1.0

set dir $env(SIGNOFF_DIR)
set table [meas::read_table [file join $dir stability.dat]]
set t [meas::column $table time]

# name, trace, step time, final window
set steps {
    vga_gm2_max   vout         0.5e-3  0.75e-3  0.8e-3
    vga_gm2_min   vout         1.5e-3  1.7e-3   1.8e-3
    vga_servo_max vout         2.5e-3  2.9e-3   3e-3
    vga_servo_min vout         3.5e-3  3.9e-3   4e-3
    ctrl_amp_max  v(xctrl.mg)  0.5e-3  0.9e-3   1e-3
    ctrl_amp_min  v(xctrl.mg)  1.5e-3  1.9e-3   2e-3
    pk_attack     v(xpk.vc)    2e-3    3.8e-3   4e-3
}
set worst 0.0
foreach {name trace step t0 t1} $steps {
    set fit [meas::gain63 $t [meas::column $table $trace] $step $t0 $t1 -min_change 1e-4]
    set overshoot [expr {[dict get $fit overshoot] * 100}]
    puts [format "%s_pct = %.2f" $name $overshoot]
    puts [format "%s_tau_us = %.2f" $name [expr {[dict get $fit tau] * 1e6}]]
    set worst [expr {max($worst, $overshoot)}]
}

# the preset loop pulls the hold from VSS to its preset level while PRE is high
set vc [meas::column $table v(xpk.vc)]
set pre [meas::column $table v(pre3)]
set end [lindex [lmap edge [meas::edges $t $pre [expr {$env(SIGNOFF_VDD) / 2}]] {
    expr {[lindex $edge 1] eq "fall" ? [lindex $edge 0] : [continue]}
}] 0]
if {$end eq ""} {
    error "stability: the detector's preset never ended"
}
set fit [meas::gain63 $t $vc 21e-6 [expr {$end - 10e-6}] $end -min_change 1e-3]
set overshoot [expr {[dict get $fit overshoot] * 100}]
puts [format "pk_preset_pct = %.2f" $overshoot]
puts [format "pk_preset_end_us = %.1f" [expr {$end * 1e6}]]
set worst [expr {max($worst, $overshoot)}]

puts [format "overshoot_pct = %.2f" $worst]
