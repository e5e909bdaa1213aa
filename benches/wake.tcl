# post of the wake bench: bit errors, interrupt and pulse classes
lappend auto_path [file join [file dirname [info script]] .. meas]
package require meas 1.0

set dir $env(SIGNOFF_DIR)
set root [file join [file dirname [info script]] ..]
set table [meas::read_table [file join $dir wake.dat]]
set t [meas::column $table time]
set slice [meas::column $table v(slice)]
set irq [meas::column $table v(irq)]

set sent [meas::read_chips [file join $root tests cases wake_frame.chips]]

set chip 125e-6
set clock [expr {1.0 / 32768}]
set frame_start [lindex $sent 0 0]
set pattern_start [expr {$frame_start + 16 * $chip}]
set pattern_end [expr {$frame_start + 48 * $chip}]

set edges [meas::edges $t $slice 0.9]
set latency [meas::latency $edges $sent -t_late 1e-3]
set rise [dict get $latency rise]
set fall [dict get $latency fall]

# bits of the whole frame, preamble included, and of the pattern and trailer alone
set frame [meas::chip_errors $edges $sent $rise $fall $frame_start]
set data [meas::chip_errors $edges $sent $rise $fall $pattern_start]

set irq_rises [meas::rises $t $irq 0.9]
set early [llength [lmap r $irq_rises {expr {$r < $pattern_end ? $r : [continue]}}]]
set late_limit [expr {$pattern_end + 4 * $chip}]
set detected [expr {[llength $irq_rises] == 1 && $early == 0
                    && [lindex $irq_rises 0] <= $late_limit
                    && [dict get $frame bit_errors] == 0}]

puts "detected = $detected"
puts "bit_errors = [dict get $frame bit_errors]"
puts "pattern_bit_errors = [dict get $data bit_errors]"
puts "irq_count = [llength $irq_rises]"
if {[llength $irq_rises]} {
    puts [format "irq_after_pattern_us = %.1f" [expr {([lindex $irq_rises 0] - $pattern_end) * 1e6}]]
}
puts [format "latency_rise_us = %.1f" [expr {$rise * 1e6}]]
puts [format "latency_fall_us = %.1f" [expr {$fall * 1e6}]]
set classes [meas::pulse_classes $edges $clock]
foreach key {c2_min c2_max c3_min c3_max c4_min c4_max on_min on_max off_min off_max} {
    set value [dict get $classes $key]
    if {$value ne ""} {
        puts [format "%s_clocks = %.2f" $key $value]
    }
}

# slicer threshold over the filtered on-level, late in each on chip of the pattern
set signal [meas::column $table signal]
set threshold [meas::column $table threshold]
set ratios {}
foreach chip_entry [lrange $sent 0 end-1] next [lrange $sent 1 end] {
    lassign $chip_entry start level
    set stop [lindex $next 0]
    if {$level != 1 || $start < $pattern_start || $stop > $pattern_end} continue
    set on [meas::mean $t $signal [expr {$stop - 50e-6}] $stop]
    if {$on > 0} {
        lappend ratios [expr {[meas::mean $t $threshold [expr {$stop - 50e-6}] $stop] / $on}]
    }
}
if {![llength $ratios]} {
    error "wake: no on chip with a positive filtered level in the pattern"
}
puts [format "threshold_ratio = %.3f" [expr {[tcl::mathop::+ {*}$ratios] / [llength $ratios]}]]
