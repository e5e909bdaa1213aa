# post of the peakdet bench: held fraction, attack on the held log, release and hold leakage
lappend auto_path [file join [file dirname [info script]] .. .. meas]
package require meas 1.0
source [file join [file dirname [info script]] .. .. meas loop.tcl]

set dir $env(SIGNOFF_DIR)

# ITH is one unit of the held peak, the same unit as the input diode
proc step_figures {name path t_step t_end} {
    set table [meas::read_table $path]
    set t [meas::column $table time]
    set input [lmap value [meas::column $table i(vin)] {expr {abs($value)}}]
    # the current in a voltage source rings from step to step, so take a 10 us average
    set held [meas::smooth $t [lmap value [meas::column $table i(vth)] {expr {abs($value)}}] 10e-6]

    set crest0 [lindex [lsort -real [lindex [meas::segment $t $input [expr {$t_step - 100e-6}] $t_step] 1]] end]
    set crest1 [lindex [lsort -real [lindex [meas::segment $t $input [expr {$t_end - 100e-6}] $t_end] 1]] end]
    set held0 [meas::mean $t $held [expr {$t_step - 50e-6}] $t_step]
    set held1 [meas::mean $t $held [expr {$t_end - 50e-6}] $t_end]

    set logs [lmap value $held {expr {log(max($value, 1e-15))}}]
    set fit [meas::gain63 $t $logs $t_step [expr {$t_end - 100e-6}] $t_end -min_change 0.02]

    puts [format "crest_%s_na = %.3f" $name [expr {$crest0 * 1e9}]]
    puts [format "held_frac_%s = %.4f" $name [expr {$held0 / $crest0}]]
    puts [format "held_frac_%s_after = %.4f" $name [expr {$held1 / $crest1}]]
    puts [format "attack_%s_us = %.2f" $name [expr {[dict get $fit tau] * 1e6}]]
    return [list [expr {$held0 / $crest0}] [dict get $fit tau]]
}

lassign [step_figures normal [file join $dir peakdet_normal.dat] 2e-3 3e-3] fraction attack
lassign [step_figures high [file join $dir peakdet_high.dat] 2e-3 3e-3] fraction_high attack_high

puts [format "held_frac = %.4f" $fraction]
puts [format "attack_us = %.2f" [expr {$attack * 1e6}]]

# attack current per unit of (i_in / i_env - 1), from 1 to 2 us after the preset ends, boosted
# against plain; the first microsecond holds the charge that the switch node dumps into the hold
proc attack_current {path} {
    set table [meas::read_table $path]
    set t [meas::column $table time]
    set preset [meas::column $table v(pre)]
    set high [lindex [lsort -real $preset] end]
    set times {}
    set levels {}
    foreach time $t level $preset {
        if {$time > 20e-6} {
            lappend times $time
            lappend levels $level
        }
    }
    set start [expr {[meas::first_crossing $times $levels [expr {$high / 2}]] + 1e-6}]
    set stop [expr {$start + 1e-6}]
    set charge [meas::mean $t [meas::column $table charge] $start $stop]
    set input [expr {abs([meas::mean $t [meas::column $table i(vin)] $start $stop])}]
    set held [expr {abs([meas::mean $t [meas::column $table i(vth)] $start $stop])}]
    if {$input <= $held} {
        error "peakdet: the input is not above the held value after the preset"
    }
    return [expr {$charge / ($input / $held - 1)}]
}
set boosted [attack_current [file join $dir peakdet_boost.dat]]
set plain [attack_current [file join $dir peakdet_plain.dat]]
puts [format "attack_current_na = %.4f" [expr {$plain * 1e9}]]
puts [format "attack_current_boost_na = %.4f" [expr {$boosted * 1e9}]]
puts [format "boost_ratio = %.3f" [expr {$boosted / $plain}]]
puts [format "level_spread_pct = %.2f" [expr {(max($attack, $attack_high) / min($attack, $attack_high) - 1) * 100}]]

# release from the held log after the carrier stops at 3 ms
set table [meas::read_table [file join $dir peakdet_normal.dat]]
set t [meas::column $table time]
set held [lmap value [meas::column $table i(vth)] {expr {abs($value)}}]
puts [format "tau_r_ms = %.3f" [expr {[meas::decay_tau $t $held 3.4e-3 4.5e-3 100e-6] * 1e3}]]

# branch currents on the hold node at the end, carrier off
set table [meas::read_table [file join $dir peakdet_leak.dat]]
set attackLeak [lindex [meas::column $table leak_attack] end]
set presetLeak [lindex [meas::column $table leak_preset] end]
set release [lindex [meas::column $table release] end]
if {$release <= 0} {
    error "peakdet: no release current"
}
puts [format "release_pa = %.3f" [expr {$release * 1e12}]]
puts [format "leak_attack_pa = %.4f" [expr {$attackLeak * 1e12}]]
puts [format "leak_preset_pa = %.4f" [expr {$presetLeak * 1e12}]]
puts [format "hold_leak_pct = %.3f" [expr {($attackLeak + $presetLeak) / $release * 100}]]
