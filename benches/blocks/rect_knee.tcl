lappend auto_path [file join [file dirname [info script]] .. .. meas]
package require meas 1.0

set dir $env(SIGNOFF_DIR)
set table [meas::read_table [file join $dir knee.dat]]
set t [meas::column $table time]
set vin [meas::column $table vin]
set vout [meas::column $table vout]
set clamp [meas::column $table clamp]

# the clamp must hold at the start and let go once, for good, on the rising level
set edges [meas::edges $t $clamp 0.9]
set falls [lmap edge $edges {
    if {[lindex $edge 1] ne "fall" || [lindex $edge 0] < 300e-6} continue
    lindex $edge 0
}]
if {![llength $falls]} {
    error "knee: the clamp never lets go"
}
set release [lindex $falls end]
if {$release > [lindex $t end] - 100e-6} {
    error "knee: the clamp lets go at [expr {$release * 1e6}] us, too late to read the level"
}
if {[meas::value_at $t $clamp [lindex $t end]] > 0.9} {
    error "knee: the clamp is on again at the end"
}

# input and VGA output levels over the carrier cycles just before the release
set window [list [expr {$release - 20e-6}] $release]
puts [format "release_us = %.1f" [expr {$release * 1e6}]]
puts [format "releases = %d" [llength $falls]]
puts [format "knee = %.4f" [expr {1e3 * [meas::envelope $t $vin {*}$window]}]]
puts [format "vga_mv = %.3f" [expr {1e3 * [meas::envelope $t $vout {*}$window]}]]
