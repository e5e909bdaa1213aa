# gain law and pole of the VGA, sourced after package require meas

proc meas::law_slopes {currents gains} {
    set caller meas::law_slopes
    set currents [numbers $caller currents $currents]
    set gains [numbers $caller gains $gains]
    if {[llength $currents] != [llength $gains]} {
        error "$caller: [llength $currents] currents but [llength $gains] gains"
    }
    if {[llength $currents] < 2} {
        error "$caller: needs at least 2 points, the law has [llength $currents]"
    }
    set slopes {}
    foreach current $currents {
        if {$current <= 0} {
            error "$caller: current $current is not positive"
        }
    }
    for {set index 1} {$index < [llength $currents]} {incr index} {
        set step [expr {20.0 * log10([lindex $currents $index] / [lindex $currents $index-1])}]
        if {abs($step) < 1e-9} {
            error "$caller: currents $index and [expr {$index - 1}] are equal"
        }
        lappend slopes [expr {([lindex $gains $index] - [lindex $gains $index-1]) / $step}]
    }
    return $slopes
}

# gain at top less gain at top lowered by fall_db, interpolated in log current
proc meas::gain_span {currents gains top fall_db} {
    set caller meas::gain_span
    meas::law_slopes $currents $gains
    set top [number $caller top $top]
    set fall_db [number $caller fall $fall_db]
    set bottom [expr {$top * pow(10.0, -$fall_db / 20.0)}]
    set points [lsort -real -index 0 [lmap current $currents gain $gains {list [expr {log($current)}] $gain}]]
    set values {}
    foreach current [list $top $bottom] {
        if {$current <= 0} {
            error "$caller: current $current is not positive"
        }
        set x [expr {log($current)}]
        set first [lindex $points 0 0]
        set last [lindex $points end 0]
        if {$x < $first - 1e-9 || $x > $last + 1e-9} {
            error "$caller: current $current lies outside the law"
        }
        set xs [lmap point $points {lindex $point 0}]
        set ys [lmap point $points {lindex $point 1}]
        lappend values [value_at $xs $ys [expr {min(max($x, $first), $last)}]]
    }
    return [expr {[lindex $values 0] - [lindex $values 1]}]
}

# first frequency where the gain has fallen drop_db below its value at the lowest frequency
proc meas::corner_frequency {freqs gains {drop_db 3.0}} {
    set caller meas::corner_frequency
    record $caller $freqs $gains freqs gains
    set drop_db [number $caller drop $drop_db]
    if {[lindex $freqs 0] <= 0} {
        error "$caller: frequency [lindex $freqs 0] is not positive"
    }
    set level [expr {[lindex $gains 0] - $drop_db}]
    for {set index 1} {$index < [llength $freqs]} {incr index} {
        set below [lindex $gains $index]
        if {$below <= $level} {
            set above [lindex $gains $index-1]
            set f0 [expr {log([lindex $freqs $index-1])}]
            set f1 [expr {log([lindex $freqs $index])}]
            return [expr {exp($f0 + ($f1 - $f0) * ($above - $level) / ($above - $below))}]
        }
    }
    error "$caller: the gain never falls $drop_db dB below its first value"
}
