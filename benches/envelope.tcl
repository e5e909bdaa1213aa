# post of the envelope bench: VGA output envelope at each input level
lappend auto_path [file join [file dirname [info script]] .. meas]
package require meas 1.0

set table [meas::read_table [file join $env(SIGNOFF_DIR) envelope.dat]]
set t [meas::column $table time]
set vin [meas::column $table vin]
set vout [meas::column $table vout]

set envelopes {}
set k 0
foreach name {1mv 2p5mv 7mv 20mv 50mv} {
    # last 200 us of each 1 ms level, the last level runs to 5.2 ms
    set stop [expr {$k == 4 ? 5.2e-3 : ($k + 1) * 1e-3}]
    set start [expr {$stop - 200e-6}]
    set in [meas::envelope $t $vin $start $stop]
    set out [meas::envelope $t $vout $start $stop]
    puts [format "in_peak_%s = %.6g" $name $in]
    puts [format "env_%s = %.6g" $name $out]
    lappend envelopes $out
    incr k
}
puts [format "range_db = %.3f" [meas::worst_ratio_db $envelopes]]
