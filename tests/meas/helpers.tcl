package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

lappend auto_path [file normalize [file join [file dirname [info script]] .. .. meas]]
package require meas 1.0

# expected results are pairs of value and tolerance, one pair per number returned
proc near_match {expected actual} {
    if {[catch {llength $actual} count] || 2 * $count != [llength $expected]} {
        return 0
    }
    foreach {value tolerance} $expected got $actual {
        if {![string is double -strict $got] || abs($got - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch near near_match

proc scratch_file {text} {
    set channel [file tempfile path meas_test]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# uneven time steps, as ngspice writes them
proc grid {start stop step} {
    set times {}
    set t $start
    set index 0
    while {$t < $stop - 1e-3 * $step} {
        lappend times $t
        set t [expr {$t + $step * (0.6 + 0.08 * (($index * 7) % 11))}]
        incr index
    }
    lappend times $stop
    return $times
}

proc waveform {times body} {
    return [lmap t $times {apply [list t $body] $t}]
}

proc manchester {bits {start 0.0}} {
    set chips {}
    set index 0
    foreach bit $bits {
        foreach level [expr {$bit ? {1 0} : {0 1}}] {
            lappend chips [list [expr {$start + $index * 125e-6}] $level]
            incr index
        }
    }
    return $chips
}

# received edges of a working slicer: the carrier is off before the first chip
proc received {chips rise fall} {
    set edges {}
    set level 0
    foreach chip $chips {
        lassign $chip t value
        if {$value != $level} {
            if {$value} {
                lappend edges [list [expr {$t + $rise}] rise]
            } else {
                lappend edges [list [expr {$t + $fall}] fall]
            }
            set level $value
        }
    }
    return $edges
}

proc flip {chips indexes} {
    set index -1
    return [lmap chip $chips {
        incr index
        lassign $chip t value
        if {$index in $indexes} {
            set value [expr {!$value}]
        }
        list $t $value
    }]
}

proc from {edges t} {
    return [lmap edge $edges {
        if {[lindex $edge 0] < $t} continue
        set edge
    }]
}

proc merged {edges extra} {
    return [lsort -real -index 0 [concat $edges $extra]]
}

proc us {list} {
    return [lmap pair $list {list [expr {[lindex $pair 0] * 1e-6}] [lindex $pair 1]}]
}

proc without {edges times} {
    return [lmap edge $edges {
        set t [lindex $edge 0]
        if {[lsearch -exact [lmap drop $times {expr {abs($t - $drop) < 1e-9}}] 1] >= 0} continue
        set edge
    }]
}
