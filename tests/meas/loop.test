source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] .. .. meas loop.tcl]

# exponentiator law from 10 nA to 1 uA, gate falling by slope mV per dB
proc exponential_law {slope} {
    set gates {}
    set currents {}
    for {set index 0} {$index <= 80} {incr index} {
        set db [expr {$index * 0.5}]
        lappend currents [expr {10e-9 * pow(10, $db / 20)}]
        lappend gates [expr {1.2 - $slope * 1e-3 * $db}]
    }
    return [list $gates $currents]
}

# 5 mV per dB below 100 nA and 7 above
proc bent_law {} {
    set gates {}
    set currents {}
    for {set index 0} {$index <= 80} {incr index} {
        set db [expr {$index * 0.5}]
        lappend currents [expr {10e-9 * pow(10, $db / 20)}]
        if {$db <= 20} {
            lappend gates [expr {1.2 - 5e-3 * $db}]
        } else {
            lappend gates [expr {1.1 - 7e-3 * ($db - 20)}]
        }
    }
    return [list $gates $currents]
}

test gate_slope-1.1 {straight law: mean slope and no deviation} -body {
    lassign [exponential_law 6] gates currents
    set result [meas::gate_slope $gates $currents 20e-9 1e-6]
    list [dict get $result mean] [dict get $result deviation_pct]
} -match near -result {6 1e-6 0 1e-6}

test gate_slope-1.2 {bent law: 5 and 7 mV per dB about a mean of 6} -body {
    lassign [bent_law] gates currents
    set result [meas::gate_slope $gates $currents 10e-9 1e-6 -points 11]
    list [dict get $result mean] [dict get $result deviation_pct]
} -match near -result {6 1e-6 16.6667 1e-3}

test gate_slope-1.3 {a gate rising with the current gives a negative slope} -body {
    lassign [exponential_law -6] gates currents
    dict get [meas::gate_slope $gates $currents 20e-9 1e-6] mean
} -match near -result {-6 1e-6}

test gate_slope-1.4 {points in falling order give the same result} -body {
    lassign [bent_law] gates currents
    set result [meas::gate_slope [lreverse $gates] [lreverse $currents] 10e-9 1e-6 -points 11]
    list [dict get $result mean] [dict get $result deviation_pct]
} -match near -result {6 1e-6 16.6667 1e-3}

test gate_slope-2.1 {range beyond the record} -body {
    lassign [exponential_law 6] gates currents
    meas::gate_slope $gates $currents 1e-9 1e-6
} -returnCodes error -match glob -result {meas::gate_slope: current * lies outside the record}

test gate_slope-2.2 {garbled gate} -body {
    meas::gate_slope {1.2 1.1x 1.0} {1e-8 1e-7 1e-6} 1e-8 1e-6
} -returnCodes error -result {meas::gate_slope: gates element 1 is not a finite number: "1.1x"}

test gate_slope-2.3 {current that is not positive} -body {
    meas::gate_slope {1.2 1.1 1.0} {1e-8 0 1e-6} 1e-8 1e-6
} -returnCodes error -result {meas::gate_slope: currents element 1 is not positive: 0.0}

test gate_slope-2.4 {empty record} -body {
    meas::gate_slope {} {} 1e-8 1e-6
} -returnCodes error -result {meas::gate_slope: needs at least 2 points, the record has 0}

test gate_slope-2.5 {gate that does not move} -body {
    meas::gate_slope {1 1 1} {1e-8 1e-7 1e-6} 1e-8 1e-6
} -returnCodes error -result {meas::gate_slope: the gate does not move over the range}

# out = 1 uA (in / 30 nA)^-7 above the knee
proc power_law {} {
    set inputs {}
    set outputs {}
    for {set index 0} {$index <= 40} {incr index} {
        set in [expr {30e-9 * pow(10, $index * 0.025)}]
        lappend inputs $in
        lappend outputs [expr {1e-6 * pow($in / 30e-9, -7)}]
    }
    return [list $inputs $outputs]
}

test span_db-1.1 {power law of 7 gives 7 x 6.02 dB for a 6 dB step} -body {
    lassign [power_law] inputs outputs
    meas::span_db $inputs $outputs 30e-9 2
} -match near -result {42.144 0.01}

test span_db-1.2 {points in falling order} -body {
    lassign [power_law] inputs outputs
    meas::span_db [lreverse $inputs] [lreverse $outputs] 30e-9 2
} -match near -result {42.144 0.01}

test span_db-1.3 {a rising output gives a negative span} -body {
    lassign [power_law] inputs outputs
    meas::span_db $inputs [lmap value $outputs {expr {1e-12 / $value}}] 30e-9 2
} -match near -result {-42.144 0.01}

test span_db-2.1 {knee beyond the record} -body {
    lassign [power_law] inputs outputs
    meas::span_db $inputs $outputs 200e-9 2
} -returnCodes error -result {meas::span_db: the knee times the ratio lies outside the record}

test span_db-2.2 {garbled output} -body {
    meas::span_db {1e-8 2e-8} {1e-6 abc} 1e-8 2
} -returnCodes error -result {meas::span_db: outputs element 1 is not a finite number: "abc"}

test first_crossing-1.1 {falling clamp state crosses half way} -body {
    meas::first_crossing {10e-9 20e-9 30e-9 40e-9} {1.8 1.8 0 0} 0.9
} -match near -result {25e-9 1e-15}

test first_crossing-1.2 {rising record} -body {
    meas::first_crossing {0 1 2 3} {0 0 2 2} 0.5
} -match near -result {1.25 1e-12}

test first_crossing-2.1 {no crossing} -body {
    meas::first_crossing {0 1 2} {1 1 1} 0.5
} -returnCodes error -result {meas::first_crossing: the record never crosses 0.5}

# release of a held current, 10 ms time constant
proc release {tau} {
    set times {}
    set values {}
    for {set index 0} {$index <= 200} {incr index} {
        set t [expr {$index * 10e-6}]
        lappend times $t
        lappend values [expr {40e-9 * exp(-$t / $tau)}]
    }
    return [list $times $values]
}

test decay_tau-1.1 {10 ms release} -body {
    lassign [release 10e-3] times values
    meas::decay_tau $times $values 0 2e-3 100e-6
} -match near -result {10e-3 2e-5}

test decay_tau-1.2 {5 ms release} -body {
    lassign [release 5e-3] times values
    meas::decay_tau $times $values 0 2e-3 100e-6
} -match near -result {5e-3 1e-5}

test decay_tau-2.1 {rising record} -body {
    lassign [release -10e-3] times values
    meas::decay_tau $times $values 0 2e-3 100e-6
} -returnCodes error -match glob -result {meas::decay_tau: the record does not decay *}

test decay_tau-2.2 {windows that do not fit} -body {
    lassign [release 10e-3] times values
    meas::decay_tau $times $values 0 150e-6 100e-6
} -returnCodes error -result {meas::decay_tau: the two windows of 0.0001 s do not fit between 0.0 and 0.00015}

test decay_tau-2.3 {missing record} -body {
    meas::decay_tau {} {} 0 2e-3 100e-6
} -returnCodes error -match glob -result {meas::mean: *}

cleanupTests
