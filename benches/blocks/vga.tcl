# post of the vga bench: span and slope of the gain law, output pole
lappend auto_path [file join [file dirname [info script]] .. .. meas]
package require meas 1.0
source [file join [file dirname [info script]] .. .. meas vga.tcl]

set law [meas::read_table [file join $env(SIGNOFF_DIR) law.dat]]
set currents [meas::column $law currents]
set gains [meas::column $law gains]
set slopes [meas::law_slopes $currents $gains]
puts [format "span_db = %.3f" [meas::gain_span $currents $gains 1e-6 34]]
puts [format "slope_min = %.4f" [tcl::mathfunc::min {*}$slopes]]
puts [format "slope_max = %.4f" [tcl::mathfunc::max {*}$slopes]]
puts [format "gain_max_db = %.3f" [lindex $gains 0]]

set response [meas::read_table [file join $env(SIGNOFF_DIR) pole.dat]]
set pole [meas::corner_frequency [meas::column $response frequency] [meas::column $response vga]]
puts [format "pole_khz = %.2f" [expr {$pole / 1e3}]]
