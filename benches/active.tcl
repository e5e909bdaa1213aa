# post of the active bench: mean supply current while enabled
lappend auto_path [file join [file dirname [info script]] .. meas]
package require meas 1.0

set dir $env(SIGNOFF_DIR)
set table [meas::read_table [file join $dir active.dat]]
set t [meas::column $table time]
set idd [meas::column $table idd]

set mean [meas::mean $t $idd 300e-6 500e-6]
puts [format "idd_ua = %.3f" [expr {$mean * 1e6}]]
