source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] .. .. meas rect.tcl]

# 100 kHz carrier rectified, 10 nA peak
set times [grid 0 50e-6 0.02e-6]
set fullWave [waveform $times {expr {10e-9 * abs(sin(2 * acos(-1) * 1e5 * $t))}}]
set halfWave [waveform $times {expr {10e-9 * max(0.0, sin(2 * acos(-1) * 1e5 * $t))}}]

test peak-mean-1.1 {full-wave sine gives pi over 2} -body {
    rect::peak_over_mean $times $fullWave 10e-6 40e-6
} -match near -result {1.5708 2e-3}

test peak-mean-1.2 {half-wave sine gives pi} -body {
    rect::peak_over_mean $times $halfWave 10e-6 40e-6
} -match near -result {3.1416 4e-3}

test peak-mean-2.1 {mean that is not positive} -body {
    rect::peak_over_mean {0 1 2 3} {0 -1 -2 -1} 0 3
} -returnCodes error -match glob -result {rect::peak_over_mean: mean * is not positive}

test peak-mean-2.2 {window outside the record} -body {
    rect::peak_over_mean $times $fullWave 40e-6 60e-6
} -returnCodes error -match glob -result {rect::peak_over_mean: window * lies outside the record*}

test peak-mean-2.3 {garbled value} -body {
    rect::peak_over_mean {0 1 2} {1 x 1} 0 2
} -returnCodes error -result {rect::peak_over_mean: values element 1 is not a finite number: "x"}

test peak-1.1 {peak and lowest in a window} -body {
    list [rect::peak {0 1 2 3 4} {1 5 2 -3 0} 0 4] [rect::lowest {0 1 2 3 4} {1 5 2 -3 0} 0 4]
} -match near -result {5 1e-12 -3 1e-12}

test percent-1.1 {unequal values in both orders} -body {
    list [rect::percent 0.5 10] [rect::percent 10 0.5]
} -match near -result {5 1e-12 2000 1e-9}

test percent-2.1 {whole that is not positive} -body {
    rect::percent 1 0
} -returnCodes error -result {rect::percent: whole 0.0 is not positive}

test percent-2.2 {missing value} -body {
    rect::percent {} 3
} -returnCodes error -result {rect::percent: part is not a finite number: ""}

# comparator output toggling every 10 us; its input difference reads offset plus delay
# at each rise and offset less delay at each fall
proc trip_record {offset delay} {
    set times {}
    set slice {}
    set difference {}
    for {set index 0} {$index < 100} {incr index} {
        set t [expr {$index * 1e-6}]
        set high [expr {($index / 10) % 2}]
        lappend times $t
        lappend slice [expr {$high ? 1.8 : 0.0}]
        set phase [expr {$index % 20}]
        if {$phase >= 8 && $phase <= 11} {
            lappend difference [expr {$offset + $delay}]
        } elseif {$phase >= 18 || $phase <= 1} {
            lappend difference [expr {$offset - $delay}]
        } else {
            lappend difference 0.0
        }
    }
    return [list $times $difference $slice]
}

test trip-1.1 {offset and delay apart} -body {
    lassign [trip_record 0.003 0.001] times difference slice
    set trip [rect::trip_offset $times $difference $slice 0.9 0 99e-6]
    list [dict get $trip offset] [dict get $trip delay] [dict get $trip edges]
} -match near -result {0.003 2e-4 0.001 2e-4 9 0}

test trip-1.2 {negative offset keeps its sign} -body {
    lassign [trip_record -0.003 0.001] times difference slice
    dict get [rect::trip_offset $times $difference $slice 0.9 0 99e-6] offset
} -match near -result {-0.003 2e-4}

test trip-2.1 {no fall in the window} -body {
    lassign [trip_record 0.003 0.001] times difference slice
    rect::trip_offset $times $difference $slice 0.9 0 15e-6
} -returnCodes error -match glob -result {rect::trip_offset: 1 rises and 0 falls in *, both are needed}

test trip-2.2 {records of unequal length} -body {
    rect::trip_offset {0 1 2} {0 1 2} {0 1} 0.9 0 2
} -returnCodes error -result {rect::trip_offset: 3 times but 2 values}

cleanupTests
