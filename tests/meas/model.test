source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] .. .. meas model.tcl]

# a law of 0.9 dB per dB with 40 dB at 1 uA
set currents [lmap k {0 1 2 3 4 5 6 7 8} {expr {1e-6 * pow(10.0, -$k * 4.25 / 20.0)}}]
set gains [lmap current $currents {expr {40.0 + 0.9 * 20.0 * log10($current / 1e-6)}}]

test law_fit-1.1 {straight law: slope and gain at 1 uA} -body {
    set fit [meas::law_fit $currents $gains]
    list [dict get $fit slope] [expr {[dict get $fit intercept] + [dict get $fit slope] * -120}]
} -match near -result {0.9 1e-9 40 1e-9}

test law_fit-1.2 {points in either order} -body {
    set fit [meas::law_fit [lreverse $currents] [lreverse $gains]]
    list [dict get $fit slope] [dict get $fit intercept]
} -match near -result {0.9 1e-9 148 1e-6}

test law_fit-1.3 {least squares through a bent law} -body {
    dict get [meas::law_fit {1e-8 1e-7 1e-6} {0 20 30}] slope
} -match near -result {0.75 1e-9}

test law_fit-2.1 {garbled gain} -body {
    meas::law_fit {1e-7 1e-6} {10 ten}
} -returnCodes error -match glob -result {meas::law_fit: gains element 1 is not a finite number*}

test law_fit-2.2 {zero current} -body {
    meas::law_fit {0 1e-6} {10 20}
} -returnCodes error -match glob -result {meas::law_fit: gain current 0* is not positive}

test quadratic_fit-1.1 {parabola through its own points} -body {
    set xs {-1 0 0.5 1 2 3}
    meas::quadratic_fit $xs [lmap x $xs {expr {2 - 6.5 * $x - 1.2 * $x * $x}}]
} -match near -result {2 1e-9 -6.5 1e-9 -1.2 1e-9}

test quadratic_fit-1.2 {a straight line has no curvature, in either order} -body {
    list {*}[meas::quadratic_fit {0 1 2 3} {1 3 5 7}] {*}[meas::quadratic_fit {3 2 1 0} {7 5 3 1}]
} -match near -result {1 1e-9 2 1e-9 0 1e-9 1 1e-9 2 1e-9 0 1e-9}

test quadratic_fit-2.1 {two points} -body {
    meas::quadratic_fit {0 1} {1 2}
} -returnCodes error -result {meas::quadratic_fit: needs at least 3 points}

test quadratic_fit-2.2 {repeated abscissa} -body {
    meas::quadratic_fit {1 1 1} {1 2 3}
} -returnCodes error -result {meas::quadratic_fit: the points do not fix a parabola}

test quadratic_fit-2.3 {garbled point} -body {
    meas::quadratic_fit {0 1 2} {1 x 3}
} -returnCodes error -match glob -result {meas::quadratic_fit: ys element 1 is not a finite number*}

test tanh_scale-1.1 {scale back from the gain at 40 mV of a 72 mV tanh} -body {
    meas::tanh_scale 40e-3 [expr {0.072 * tanh(40 / 72.0) / 0.040}]
} -match near -result {0.072 1e-6}

test tanh_scale-1.2 {more compression, a smaller scale} -body {
    meas::tanh_scale 40e-3 [expr {0.036 * tanh(40 / 36.0) / 0.040}]
} -match near -result {0.036 1e-6}

test tanh_scale-2.1 {no compression} -body {
    meas::tanh_scale 40e-3 1.0
} -returnCodes error -match glob -result {meas::tanh_scale: gain ratio 1.0 is outside the reach of a tanh}

test tanh_scale-2.2 {garbled amplitude} -body {
    meas::tanh_scale big 0.9
} -returnCodes error -match glob -result {meas::tanh_scale: amplitude is not a finite number*}

# gate falling 30 mV with a 30 us time constant after 1.5 ms, with 2 mV of 200 kHz ripple
set times [grid 1.3e-3 2.5e-3 0.1e-6]
proc gate {tau sign} {
    global times
    waveform $times [format {
        expr {0.8 + 0.002 * sin(2 * 3.14159265 * 200e3 * $t)
            + (%s) * 0.03 * ($t < 1.5e-3 ? 0 : 1 - exp(-($t - 1.5e-3) / %s))}
    } $sign $tau]
}

test attack_tau-1.1 {30 us through the ripple} -body {
    dict get [meas::attack_tau $times [gate 30e-6 -1] 1.5e-3 2.3e-3 2.5e-3] tau
} -match near -result {30e-6 0.3e-6}

test attack_tau-1.2 {a rising gate and twice the time constant} -body {
    dict get [meas::attack_tau $times [gate 60e-6 1] 1.5e-3 2.3e-3 2.5e-3] tau
} -match near -result {60e-6 0.5e-6}

test attack_tau-2.1 {a gate that does not move} -body {
    meas::attack_tau $times [gate 30e-6 0] 1.5e-3 2.3e-3 2.5e-3
} -returnCodes error -match glob -result {meas::gain63: change of * is below the minimum*}

test attack_tau-2.2 {garbled gate} -body {
    meas::attack_tau {0 1e-3} {0.8 x} 0.5e-3 0.8e-3 1e-3
} -returnCodes error -match glob -result {meas::smooth: values element 1 is not a finite number*}

# A steady input i holds the detector at i / (1 + tau_a / tau_r), and the held current follows
# a step with tau_a / (1 + tau_a / tau_r); the 63 % time of its log is then known exactly.
set steady [grid 0 2e-3 0.2e-6]
set input [lmap t $steady {expr {$t < 1e-3 ? 10e-9 : 10e-9 * pow(10, 1 / 20.0)}}]
proc log63 {tau_attack tau_release} {
    set ratio [expr {pow(10, 1 / 20.0)}]
    set fraction [expr {(pow($ratio, 1 - exp(-1)) - 1) / ($ratio - 1)}]
    return [expr {-$tau_attack / (1 + $tau_attack / $tau_release) * log(1 - $fraction)}]
}

set large_times [grid 0 1.1e-3 0.1e-6]
set large [lmap t $large_times {expr {$t < 1e-3 ? 10e-9 : 1e-6}}]

test detector_response-1.1 {held value on a steady input} -body {
    set held [meas::detector_response $steady $input 100e-6 10e-3]
    meas::value_at $steady $held 0.99e-3
} -match near -result {9.90099e-9 0.001e-9}

test detector_response-1.2 {a faster release holds lower} -body {
    set held [meas::detector_response $steady $input 100e-6 1e-3]
    meas::value_at $steady $held 0.99e-3
} -match near -result {9.09091e-9 0.001e-9}

test detector_response-1.3 {no charge while the input is below the held value} -body {
    set held [meas::detector_response {0 1e-6 1e-3} {10e-9 0 0} 100e-6 1e-3]
    expr {[lindex $held end] / [lindex $held 1]}
} -match near -result {0.36824 0.0001}

test detector_response-2.1 {no input} -body {
    meas::detector_response {0 1e-3} {0 0} 100e-6 10e-3
} -returnCodes error -match glob -result {meas::detector_response: no input current*}

test detector_response-2.2 {negative time constant} -body {
    meas::detector_response $steady $input -100e-6 10e-3
} -returnCodes error -match glob -result {*time constants must be positive}

test detector_response-1.4 {a large step charges at about the limit over tau_attack} -body {
    set held [meas::detector_response $large_times $large 100e-6 10e-3 2]
    expr {log([meas::value_at $large_times $held 1.02e-3] / [meas::value_at $large_times $held 1e-3])}
} -match near -result {0.3885 0.003}

test detector_response-1.5 {the limit slows a 1 dB step a little} -body {
    set held [meas::detector_response $steady $input 100e-6 10e-3 2]
    expr {[meas::held_attack $steady $held 1e-3 2e-3] / [log63 100e-6 10e-3]}
} -match near -result {1.04 0.03}

test detector_response-2.3 {garbled limit} -body {
    meas::detector_response $steady $input 100e-6 10e-3 two
} -returnCodes error -match glob -result {meas::detector_response: limit is not a finite number*}

test held_attack-1.1 {63 % time of the held log after a 1 dB step} -body {
    set held [meas::detector_response $steady $input 100e-6 10e-3]
    meas::held_attack $steady $held 1e-3 2e-3
} -match near -result [list [log63 100e-6 10e-3] 0.3e-6]

test fit_attack-1.1 {tau_attack back from its 63 % time} -body {
    meas::fit_attack $steady $input 1e-3 2e-3 [log63 100e-6 10e-3] 10e-3
} -match near -result {100e-6 0.3e-6}

test fit_attack-1.2 {half the time, half the time constant} -body {
    meas::fit_attack $steady $input 1e-3 2e-3 [log63 50e-6 10e-3] 10e-3
} -match near -result {50e-6 0.2e-6}

test fit_attack-2.1 {a time no constant reaches} -body {
    meas::fit_attack $steady $input 1e-3 2e-3 5e-3 10e-3
} -returnCodes error -match glob -result {meas::fit_attack: no time constant *}

test fit_attack-2.2 {garbled time} -body {
    meas::fit_attack $steady $input 1e-3 2e-3 fast 10e-3
} -returnCodes error -match glob -result {meas::fit_attack: attack is not a finite number*}

proc slew_rate {limit} {
    global large_times large
    set held [meas::detector_response $large_times $large 100e-6 10e-3 $limit]
    meas::log_rate $large_times [meas::smooth $large_times $held 10e-6] 1.01e-3 1.03e-3
}

test fit_limit-1.1 {limit back from the rate after a large step} -body {
    meas::fit_limit $large_times $large 1.01e-3 1.03e-3 [slew_rate 2] 100e-6 10e-3
} -match near -result {2 0.01}

test fit_limit-1.2 {a faster rate, a higher limit} -body {
    meas::fit_limit $large_times $large 1.01e-3 1.03e-3 [slew_rate 5] 100e-6 10e-3
} -match near -result {5 0.03}

test fit_limit-2.1 {a rate that no limit reaches} -body {
    meas::fit_limit $large_times $large 1.01e-3 1.03e-3 1e7 100e-6 10e-3
} -returnCodes error -match glob -result {meas::fit_limit: no limit from * gives a rate of *}

test fit_limit-2.2 {garbled rate} -body {
    meas::fit_limit $large_times $large 1.01e-3 1.03e-3 fast 100e-6 10e-3
} -returnCodes error -match glob -result {meas::fit_limit: rate is not a finite number*}

set growth [grid 0 100e-6 0.1e-6]
test log_rate-1.1 {exponential growth} -body {
    meas::log_rate $growth [waveform $growth {expr {2e-9 * exp($t / 20e-6)}}] 10e-6 60e-6
} -match near -result {5e4 10}

test log_rate-1.2 {decay gives a negative rate} -body {
    meas::log_rate $growth [waveform $growth {expr {2e-9 * exp(-$t / 40e-6)}}] 10e-6 60e-6
} -match near -result {-2.5e4 10}

test log_rate-2.1 {a trace through zero} -body {
    meas::log_rate $growth [waveform $growth {expr {$t - 50e-6}}] 10e-6 60e-6
} -returnCodes error -match glob -result {meas::log_rate: the trace is not positive*}

test log_rate-2.2 {window outside the record} -body {
    meas::log_rate $growth [waveform $growth {expr {1.0}}] 10e-6 200e-6
} -returnCodes error -match glob -result {meas::log_rate: window * lies outside the record*}

test worst_error_pct-1.1 {larger error of two, in both orders} -body {
    list [meas::worst_error_pct {{11 10} {8 10}}] [meas::worst_error_pct {{8 10} {11 10}}]
} -match near -result {20 1e-9 20 1e-9}

test worst_error_pct-1.2 {model against reference, not the reverse} -body {
    meas::worst_error_pct {{10 8}}
} -match near -result {25 1e-9}

test worst_error_pct-2.1 {zero reference} -body {
    meas::worst_error_pct {{1 0}}
} -returnCodes error -match glob -result {*reference value is zero}

test worst_error_pct-2.2 {garbled pair} -body {
    meas::worst_error_pct {{1 x}}
} -returnCodes error -match glob -result {meas::worst_error_pct: pair element 1 is not a finite number*}

test worst_error_pct-2.3 {no pairs} -body {
    meas::worst_error_pct {}
} -returnCodes error -result {meas::worst_error_pct: no pairs}

cleanupTests
