source [file join [file dirname [info script]] helpers.tcl]

set pi [expr {acos(-1)}]

# 100 kHz carrier, 0.1 V peak on a 0.9 V level
set carrierTimes [grid 0 50e-6 0.05e-6]
set carrier [waveform $carrierTimes {expr {0.9 + 0.1 * sin(2 * acos(-1) * 1e5 * $t)}}]

# 200 kHz ripple, 0.5 V peak on 1 V
set rippleTimes [grid 0 50e-6 0.02e-6]
set ripple [waveform $rippleTimes {expr {1.0 + 0.5 * sin(2 * acos(-1) * 2e5 * $t)}}]

test envelope-1.1 {peak amplitude of a carrier on a level} -body {
    meas::envelope $carrierTimes $carrier 10e-6 40e-6
} -match near -result {0.1 5e-4}

test envelope-1.2 {unequal peaks in both orders} -body {
    set times {0 1 2 3 4 5 6 7 8 9 10 11}
    list [meas::envelope $times {5 5.3 5 4.9 5 5 5 5 5 5 5 5} 0 11] \
        [meas::envelope $times {5 4.9 5 5.3 5 5 5 5 5 5 5 5} 0 11]
} -match near -result {0.2 1e-12 0.2 1e-12}

test envelope-1.3 {peak inside a window edge is interpolated} -body {
    meas::envelope {0 1 2 3 4 5 6 7 8 9 10 11 12} {0 0 0 0 0 0 0 0 0 0 0 0 2} 0.5 11.5
} -match near -result {0.5 1e-12}

test envelope-2.1 {window outside the record} -body {
    meas::envelope $carrierTimes $carrier 40e-6 60e-6
} -returnCodes error -match glob -result {meas::envelope: window \[4e-*5, 6e-*5\] lies outside the record*}

test envelope-2.2 {window with too few samples} -body {
    meas::envelope $carrierTimes $carrier 10e-6 10.2e-6
} -returnCodes error -match glob -result {meas::envelope: window * holds * samples, at least 8 are needed}

test envelope-2.3 {garbled value} -body {
    meas::envelope {0 1 2} {0 x 1} 0 2
} -returnCodes error -result {meas::envelope: values element 1 is not a finite number: "x"}

test envelope-2.4 {times and values of unequal length} -body {
    meas::envelope {0 1 2} {0 1} 0 2
} -returnCodes error -result {meas::envelope: 3 times but 2 values}

test envelope-2.5 {time running backwards} -body {
    meas::envelope {0 2 1} {0 1 2} 0 1
} -returnCodes error -match glob -result {meas::envelope: times go backwards at point 2*}

test envelope-2.6 {window reversed} -body {
    meas::envelope $carrierTimes $carrier 40e-6 10e-6
} -returnCodes error -match glob -result {meas::envelope: window start * is not before its end *}

test mean-1.1 {time weighting on uneven steps} -body {
    meas::mean {0 1 10} {0 0 9} 0 10
} -match near -result {4.05 1e-12}

test mean-1.2 {window edges interpolated} -body {
    meas::mean {0 1 2 3} {0 1 2 3} 0.5 2.5
} -match near -result {1.5 1e-12}

test mean-1.3 {level under a carrier} -body {
    meas::mean $carrierTimes $carrier 10e-6 40e-6
} -match near -result {0.9 1e-4}

test mean-2.1 {record of one point} -body {
    meas::mean {0} {1} 0 0
} -returnCodes error -result {meas::mean: needs at least 2 points, the record has 1}

test mean-2.2 {window outside the record} -body {
    meas::mean {0 1 2 3} {0 1 2 3} -1 2
} -returnCodes error -match glob -result {meas::mean: window * lies outside the record*}

test mean-2.3 {empty record} -body {
    meas::mean {} {} 0 1
} -returnCodes error -result {meas::mean: needs at least 2 points, the record has 0}

test smooth-1.1 {ripple removed} -body {
    set smooth [meas::smooth $rippleTimes $ripple 5e-6]
    set inner [lmap t $rippleTimes v $smooth {
        if {$t < 2.5e-6 || $t > 47.5e-6} continue
        set v
    }]
    list [llength $smooth] [tcl::mathfunc::min {*}$inner] [tcl::mathfunc::max {*}$inner]
} -match near -result [list [llength $rippleTimes] 0 1.0 2e-3 1.0 2e-3]

test smooth-1.2 {centred window on a step} -body {
    set times {}
    for {set k 0} {$k <= 400} {incr k} {
        lappend times [expr {$k * 1e-7}]
    }
    set step [lmap t $times {expr {$t < 19.95e-6 ? 0.0 : 1.0}}]
    set smooth [meas::smooth $times $step 10e-6]
    lmap index {140 160 200 240 260} {lindex $smooth $index}
} -match near -result {0 1e-9 0.105 1e-6 0.505 1e-6 0.905 1e-6 1.0 1e-9}

test smooth-1.3 {window cut short at the record start} -body {
    lindex [meas::smooth {0 1 2 3 4 5 6 7 8} {0 1 2 3 4 5 6 7 8} 4] 0
} -match near -result {1.0 1e-12}

test smooth-2.1 {width not positive} -body {
    meas::smooth {0 1 2} {0 1 2} 0
} -returnCodes error -result {meas::smooth: width 0.0 is not positive}

test smooth-2.2 {width longer than the record} -body {
    meas::smooth {0 1 2} {0 1 2} 3
} -returnCodes error -match glob -result {meas::smooth: width 3.0 is longer than the record*}

test smooth-2.3 {garbled width} -body {
    meas::smooth {0 1 2} {0 1 2} 5us
} -returnCodes error -result {meas::smooth: width is not a finite number: "5us"}

# first-order steps, tau 20 us, from 1 V to 3 V and back
set stepTimes [grid 0 400e-6 0.2e-6]
set rising [waveform $stepTimes {
    expr {$t < 100e-6 ? 1.0 : 1.0 + 2.0 * (1.0 - exp(-($t - 100e-6) / 20e-6))}
}]
set falling [lmap v $rising {expr {4.0 - $v}}]

# overshooting step: 0 to 1.2 in 10 us, back to 1 by 130 us
set ringTimes {0 50e-6 100e-6 110e-6 130e-6 300e-6}
set ringing {0 0 0 1.2 1.0 1.0}

test gain63-1.1 {rising first-order step} -body {
    set result [meas::gain63 $stepTimes $rising 100e-6 300e-6 400e-6]
    lmap key {tau initial final overshoot} {dict get $result $key}
} -match near -result {20e-6 0.1e-6 1.0 1e-5 3.0 1e-4 0 1e-4}

test gain63-1.2 {falling first-order step} -body {
    set result [meas::gain63 $stepTimes $falling 100e-6 300e-6 400e-6]
    lmap key {tau initial final overshoot} {dict get $result $key}
} -match near -result {20e-6 0.1e-6 3.0 1e-5 1.0 1e-4 0 1e-4}

test gain63-1.3 {rising overshoot} -body {
    set result [meas::gain63 $ringTimes $ringing 100e-6 200e-6 300e-6]
    lmap key {tau overshoot} {dict get $result $key}
} -match near -result {5.2677e-6 1e-9 0.2 1e-9}

test gain63-1.4 {falling overshoot} -body {
    set result [meas::gain63 $ringTimes [lmap v $ringing {expr {1.0 - $v}}] 100e-6 200e-6 300e-6]
    lmap key {tau initial final overshoot} {dict get $result $key}
} -match near -result {5.2677e-6 1e-9 1.0 1e-12 0.0 1e-12 0.2 1e-9}

test gain63-1.5 {excursion against the change is no overshoot} -body {
    set result [meas::gain63 {0 100e-6 105e-6 120e-6 300e-6} {0 0 -0.3 1.0 1.0} 100e-6 200e-6 300e-6]
    lmap key {tau overshoot} {dict get $result $key}
} -match near -result {15.755e-6 0.001e-6 0 0}

test gain63-2.1 {change below the default minimum} -body {
    meas::gain63 {0 100e-6 300e-6} {1 1 1} 100e-6 200e-6 300e-6
} -returnCodes error -match glob -result {meas::gain63: change of * from * to * is below the minimum 1e-*6}

test gain63-2.2 {change below a given minimum} -body {
    meas::gain63 $stepTimes $rising 100e-6 300e-6 400e-6 -min_change 5
} -returnCodes error -match glob -result {meas::gain63: change of 1.99* is below the minimum 5.0}

test gain63-2.3 {63% not reached before the final window} -body {
    meas::gain63 {0 100e-6 185e-6 186e-6 200e-6} {0 0 0 1 1} 100e-6 180e-6 200e-6
} -returnCodes error -match glob -result {meas::gain63: trace does not cover 63.2% of the change*}

test gain63-2.4 {no record before the step} -body {
    meas::gain63 $stepTimes $rising 10e-6 300e-6 400e-6
} -returnCodes error -match glob -result {meas::gain63: step at 1e-*5 needs 20 us of record before it*}

test gain63-2.5 {final window outside the record} -body {
    meas::gain63 $stepTimes $rising 100e-6 300e-6 500e-6
} -returnCodes error -match glob -result {meas::gain63: final window * lies outside the record*}

test gain63-2.6 {unknown option} -body {
    meas::gain63 $stepTimes $rising 100e-6 300e-6 400e-6 -min 5
} -returnCodes error -result {meas::gain63: unknown option "-min", expected -min_change}

cleanupTests
