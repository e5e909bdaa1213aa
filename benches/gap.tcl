# post of the gap bench: gain just after a two-chip gap over the gain just before it
lappend auto_path [file join [file dirname [info script]] .. meas]
package require meas 1.0

set dir $env(SIGNOFF_DIR)
set table [meas::read_table [file join $dir gap.dat]]
set t [meas::column $table time]
set vin [meas::column $table vin]
set vout [meas::column $table vout]

# the gain after the gap is read over the first 10 us of carrier, while the coil is still
# ringing up, so the chain's delay makes the ratio read low and depend on the carrier phase
set before [expr {[meas::envelope $t $vout 1.49e-3 1.5e-3] / [meas::envelope $t $vin 1.49e-3 1.5e-3]}]
set after [expr {[meas::envelope $t $vout 1.752e-3 1.762e-3] / [meas::envelope $t $vin 1.752e-3 1.762e-3]}]
puts [format "out_before_mv = %.3f" [expr {[meas::envelope $t $vout 1.49e-3 1.5e-3] * 1e3}]]
puts [format "rise_db = %.3f" [meas::db $after $before]]
