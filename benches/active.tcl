# post of the active bench: mean supply current while enabled
lappend auto_path [file join [file dirname [info script]] .. meas]
package require meas 1.0

set dir $env(SIGNOFF_DIR)
set table [meas::read_table [file join $dir active.dat]]
set t [meas::column $table time]
set idd [meas::column $table idd]

set mean [meas::mean $t $idd 300e-6 500e-6]
puts [format "idd_ua = %.3f" [expr {$mean * 1e6}]]

# each block's share, from its own supply source
set sum 0.0
foreach block {bias preamp vga rect peakdet ctrl slicer} {
    set share [meas::mean $t [meas::column $table $block] 300e-6 500e-6]
    puts [format "%s_ua = %.3f" $block [expr {$share * 1e6}]]
    set sum [expr {$sum + $share}]
}
if {abs($sum / $mean - 1) > 0.01} {
    error "active: the block shares add up to [format %.3f [expr {$sum * 1e6}]] uA, not the supply's [format %.3f [expr {$mean * 1e6}]] uA"
}
