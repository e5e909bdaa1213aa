package require meas 1.0

# pairs sorted by their first element
proc meas::sorted_pairs {xs ys} {
    set pairs {}
    foreach x $xs y $ys {
        lappend pairs [list $x $y]
    }
    return [lsort -real -index 0 $pairs]
}

proc meas::log_currents {caller what currents} {
    set result {}
    set index 0
    foreach current [numbers $caller $what $currents] {
        if {$current <= 0} {
            error "$caller: $what element $index is not positive: $current"
        }
        lappend result [expr {log($current)}]
        incr index
    }
    return $result
}

# value of ys at x on a curve sorted by x, x inside the curve
proc meas::curve_at {caller pairs x what} {
    set first [lindex $pairs 0 0]
    set last [lindex $pairs end 0]
    if {$x < $first || $x > $last} {
        error "$caller: $what lies outside the record"
    }
    set previous [lindex $pairs 0]
    foreach pair $pairs {
        lassign $pair x1 y1
        if {$x1 >= $x} {
            lassign $previous x0 y0
            if {$x1 == $x0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
        set previous $pair
    }
    return [lindex $pairs end 1]
}

proc meas::gate_slope {gates currents low high args} {
    set caller meas::gate_slope
    set points [dict get [options $caller {points 12} $args] points]
    set low [number $caller low $low]
    set high [number $caller high $high]
    if {$low <= 0 || $high <= $low} {
        error "$caller: the range $low to $high is empty or not positive"
    }
    if {$points != round($points) || $points < 3} {
        error "$caller: -points must be a whole number of at least 3"
    }
    set points [expr {int($points)}]
    set gates [numbers $caller gates $gates]
    set logs [log_currents $caller currents $currents]
    if {[llength $gates] != [llength $logs]} {
        error "$caller: [llength $gates] gates but [llength $logs] currents"
    }
    if {[llength $gates] < 2} {
        error "$caller: needs at least 2 points, the record has [llength $gates]"
    }

    # gate on an even grid of dB, so every decade weighs the same
    set curve [sorted_pairs $logs $gates]
    set grid {}
    set step [expr {(log($high) - log($low)) / ($points - 1)}]
    for {set index 0} {$index < $points} {incr index} {
        set x [expr {log($low) + $index * $step}]
        lappend grid [curve_at $caller $curve $x "current [expr {exp($x)}]"]
    }

    # mV of gate per dB of current, positive when the gate falls as the current rises
    set step_db [expr {20 * $step / log(10)}]
    set slopes {}
    foreach a [lrange $grid 0 end-1] b [lrange $grid 1 end] {
        lappend slopes [expr {($a - $b) * 1e3 / $step_db}]
    }
    set mean [expr {[tcl::mathop::+ {*}$slopes] / double([llength $slopes])}]
    if {$mean == 0} {
        error "$caller: the gate does not move over the range"
    }
    set deviation 0.0
    foreach slope $slopes {
        set deviation [expr {max($deviation, abs($slope / $mean - 1) * 100)}]
    }
    return [dict create mean $mean deviation_pct $deviation slopes $slopes]
}

proc meas::span_db {inputs outputs knee ratio} {
    set caller meas::span_db
    set knee [number $caller knee $knee]
    set ratio [number $caller ratio $ratio]
    if {$knee <= 0 || $ratio <= 1} {
        error "$caller: knee must be positive and ratio above 1"
    }
    set logsIn [log_currents $caller inputs $inputs]
    set logsOut [log_currents $caller outputs $outputs]
    if {[llength $logsIn] != [llength $logsOut]} {
        error "$caller: [llength $logsIn] inputs but [llength $logsOut] outputs"
    }
    if {[llength $logsIn] < 2} {
        error "$caller: needs at least 2 points, the record has [llength $logsIn]"
    }
    set curve [sorted_pairs $logsIn $logsOut]
    set atKnee [curve_at $caller $curve [expr {log($knee)}] "the knee"]
    set above [curve_at $caller $curve [expr {log($knee * $ratio)}] "the knee times the ratio"]
    return [expr {20 * ($atKnee - $above) / log(10)}]
}

proc meas::first_crossing {xs ys level} {
    set caller meas::first_crossing
    lassign [record $caller $xs $ys xs ys] xs ys
    set level [number $caller level $level]
    set x0 [lindex $xs 0]
    set y0 [lindex $ys 0]
    foreach x [lrange $xs 1 end] y [lrange $ys 1 end] {
        if {($y0 - $level) * ($y - $level) <= 0 && $y != $y0} {
            return [expr {$x0 + ($x - $x0) * ($level - $y0) / ($y - $y0)}]
        }
        set x0 $x
        set y0 $y
    }
    error "$caller: the record never crosses $level"
}

proc meas::decay_tau {times values t0 t1 width} {
    set caller meas::decay_tau
    set width [number $caller width $width]
    set t0 [number $caller t0 $t0]
    set t1 [number $caller t1 $t1]
    if {$width <= 0 || $t1 - $t0 < 2 * $width} {
        error "$caller: the two windows of $width s do not fit between $t0 and $t1"
    }
    set early [mean $times $values $t0 [expr {$t0 + $width}]]
    set late [mean $times $values [expr {$t1 - $width}] $t1]
    if {$early <= 0 || $late <= 0} {
        error "$caller: the record is not positive"
    }
    if {$late >= $early} {
        error "$caller: the record does not decay ($early then $late)"
    }
    return [expr {($t1 - $t0 - $width) / log($early / $late)}]
}
