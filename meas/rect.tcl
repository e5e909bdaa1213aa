package require Tcl 8.6
package require meas 1.0

namespace eval rect {}

proc rect::peak_over_mean {times values t0 t1} {
    set caller rect::peak_over_mean
    lassign [meas::record $caller $times $values] times values
    lassign [meas::window $caller $times $t0 $t1] t0 t1
    lassign [meas::segment $times $values $t0 $t1] windowTimes windowValues
    set mean [expr {[meas::area $windowTimes $windowValues] / ($t1 - $t0)}]
    if {$mean <= 0} {
        error "$caller: mean $mean in \[$t0, $t1\] is not positive"
    }
    return [expr {[tcl::mathfunc::max {*}$windowValues] / $mean}]
}

proc rect::peak {times values t0 t1} {
    set caller rect::peak
    lassign [meas::record $caller $times $values] times values
    lassign [meas::window $caller $times $t0 $t1] t0 t1
    lassign [meas::segment $times $values $t0 $t1] windowTimes windowValues
    return [tcl::mathfunc::max {*}$windowValues]
}

proc rect::lowest {times values t0 t1} {
    set caller rect::lowest
    lassign [meas::record $caller $times $values] times values
    lassign [meas::window $caller $times $t0 $t1] t0 t1
    lassign [meas::segment $times $values $t0 $t1] windowTimes windowValues
    return [tcl::mathfunc::min {*}$windowValues]
}

proc rect::percent {part whole} {
    set part [meas::number rect::percent part $part]
    set whole [meas::number rect::percent whole $whole]
    if {$whole <= 0} {
        error "rect::percent: whole $whole is not positive"
    }
    return [expr {100.0 * $part / $whole}]
}

# a comparator trips where its inputs differ by its offset plus a delay term
# whose sign follows the edge, so rises and falls are averaged apart
proc rect::trip_offset {times difference slice threshold t0 t1} {
    set caller rect::trip_offset
    lassign [meas::record $caller $times $difference] times difference
    lassign [meas::record $caller $times $slice] times slice
    lassign [meas::window $caller $times $t0 $t1] t0 t1
    set rises {}
    set falls {}
    foreach edge [meas::edges $times $slice $threshold] {
        lassign $edge t direction
        if {$t < $t0 || $t > $t1} continue
        set value [meas::value_at $times $difference $t]
        if {$direction eq "rise"} {
            lappend rises $value
        } else {
            lappend falls $value
        }
    }
    if {![llength $rises] || ![llength $falls]} {
        error "$caller: [llength $rises] rises and [llength $falls] falls in \[$t0, $t1\],\
            both are needed"
    }
    set rise [expr {[tcl::mathop::+ {*}$rises] / [llength $rises]}]
    set fall [expr {[tcl::mathop::+ {*}$falls] / [llength $falls]}]
    return [dict create offset [expr {($rise + $fall) / 2.0}] \
        delay [expr {($rise - $fall) / 2.0}] edges [expr {[llength $rises] + [llength $falls]}]]
}
