lappend auto_path [file join [file dirname [info script]] .. .. meas]
package require meas 1.0
source [file join [file dirname [info script]] .. .. meas rect.tcl]

set dir $env(SIGNOFF_DIR)
set table [meas::read_table [file join $dir rect.dat]]
set t [meas::column $table time]
set ipk [meas::column $table ipk]

# windows of the level schedule in the deck
set off {100e-6 150e-6}
set low {300e-6 400e-6}
set high {550e-6 650e-6}
set keyed {650e-6 1150e-6}

set vin [meas::column $table vin]
puts [format "in_low_mv = %.3f" [expr {1e3 * [meas::envelope $t $vin {*}$low]}]]
puts [format "in_high_mv = %.3f" [expr {1e3 * [meas::envelope $t $vin {*}$high]}]]

# output with the carrier off against the low end of the regulated range
set zero [meas::mean $t $ipk {*}$off]
set regulated [meas::mean $t $ipk {*}$low]
puts [format "zero_na = %.4f" [expr {1e9 * $zero}]]
puts [format "mean_na = %.3f" [expr {1e9 * $regulated}]]
puts [format "crest_na = %.3f" [expr {1e9 * [rect::peak $t $ipk {*}$low]}]]
puts [format "zero_pct = %.3f" [rect::percent [expr {abs($zero)}] $regulated]]

puts [format "pm_30 = %.4f" [rect::peak_over_mean $t $ipk {*}$low]]
puts [format "pm_70 = %.4f" [rect::peak_over_mean $t $ipk {*}$high]]

# smallest half-wave peak of the four rectifying devices
set half {}
foreach name {in1 ip1 in2 ip2} {
    lappend half [rect::peak $t [meas::column $table $name] {*}$low]
}
puts [format "half_na = %.3f" [expr {1e9 * [tcl::mathfunc::min {*}$half]}]]

# input pair headroom at the crests of the high level
set margins {}
foreach name {margin1 margin2} {
    lappend margins [rect::lowest $t [meas::column $table $name] {*}$high]
}
puts [format "margin_mv = %.1f" [expr {1e3 * [tcl::mathfunc::min {*}$margins]}]]

# comparator offset of the second slicer, against the filtered on-level at the
# low end of the regulated range, which is below the level at 1 mV
set signal [meas::column $table sigdiff]
set on [meas::mean $t $signal 350e-6 400e-6]
set trip [rect::trip_offset $t [meas::column $table rampdiff] [meas::column $table rampout] 0.9 150e-6 950e-6]
puts [format "on_mv = %.2f" [expr {1e3 * $on}]]
puts [format "offset_mv = %.3f" [expr {1e3 * [dict get $trip offset]}]]
puts [format "offset_pct = %.2f" [rect::percent [expr {abs([dict get $trip offset])}] $on]]

# the chain's slicer on keyed chips, whose threshold follows the detector's preset;
# where that preset stays above the chips no edge comes, which the count shows
set edges [llength [lmap edge [meas::edges $t [meas::column $table out] 0.9] {
    if {[lindex $edge 0] < [lindex $keyed 0]} continue
    lindex $edge 0
}]]
puts [format "slice_edges = %d" $edges]
