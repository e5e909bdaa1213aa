# post of the listening bench: slicer toggles and interrupts on noise alone
lappend auto_path [file join [file dirname [info script]] .. meas]
package require meas 1.0

set dir $env(SIGNOFF_DIR)
set table [meas::read_table [file join $dir listen.dat]]
set t [meas::column $table time]

# the first 0.5 ms is the enable and the preset
set start 0.5e-3
set toggles [llength [lmap edge [meas::edges $t [meas::column $table v(slice)] 0.9] {
    expr {[lindex $edge 0] > $start ? 1 : [continue]}
}]]
set input [meas::column $table vin]
set sum 0.0
set count 0
foreach time $t value $input {
    if {$time > $start} {
        set sum [expr {$sum + $value * $value}]
        incr count
    }
}
if {$count < 100} {
    error "listen: only $count samples after [expr {$start * 1e3}] ms"
}
puts "toggles = $toggles"
puts "irq_rises = [llength [meas::rises $t [meas::column $table v(irq)] 0.9]]"
puts [format "in_rms_uv = %.2f" [expr {sqrt($sum / $count) * 1e6}]]
puts [format "clamp = %.3f" [expr {[meas::mean $t [meas::column $table v(xdut.clamp)] $start [lindex $t end]] / $env(SIGNOFF_VDD)}]]
