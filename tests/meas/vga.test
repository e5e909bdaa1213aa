source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] .. .. meas vga.tcl]

# a law of 0.9 dB per dB over 34 dB, 4.25 dB steps from 1 uA down
set currents [lmap k {0 1 2 3 4 5 6 7 8} {expr {1e-6 * pow(10.0, -$k * 4.25 / 20.0)}}]
set gains [lmap current $currents {expr {40.0 + 0.9 * 20.0 * log10($current / 1e-6)}}]

test law_slopes-1.1 {constant slope} -body {
    set slopes [meas::law_slopes $currents $gains]
    list [tcl::mathfunc::min {*}$slopes] [tcl::mathfunc::max {*}$slopes]
} -match near -result {0.9 1e-9 0.9 1e-9}

test law_slopes-1.2 {falling gain gives a negative slope} -body {
    meas::law_slopes {1e-7 1e-6} {10 -10}
} -match near -result {-1.0 1e-9}

test law_slopes-1.3 {unequal slopes in both orders} -body {
    list [meas::law_slopes {1e-8 1e-7 1e-6} {0 20 30}] [meas::law_slopes {1e-6 1e-7 1e-8} {30 20 0}]
} -result {{1.0 0.5} {0.5 1.0}}

test law_slopes-2.1 {garbled gain} -body {
    meas::law_slopes {1e-7 1e-6} {10 ten}
} -returnCodes error -match glob -result {meas::law_slopes: gains element 1 is not a finite number*}

test law_slopes-2.2 {one point} -body {
    meas::law_slopes {1e-6} {10}
} -returnCodes error -match glob -result {meas::law_slopes: needs at least 2 points*}

test law_slopes-2.3 {lists of unequal length} -body {
    meas::law_slopes {1e-7 1e-6} {10}
} -returnCodes error -match glob -result {meas::law_slopes: 2 currents but 1 gains}

test law_slopes-2.4 {zero current} -body {
    meas::law_slopes {0 1e-6} {10 20}
} -returnCodes error -match glob -result {meas::law_slopes: current 0* is not positive}

test gain_span-1.1 {span over 34 dB of a 0.9 law} -body {
    meas::gain_span $currents $gains 1e-6 34
} -match near -result {30.6 1e-6}

test gain_span-1.2 {span between grid points, either order} -body {
    list [meas::gain_span {1e-8 1e-6} {0 40} 1e-6 20] [meas::gain_span {1e-6 1e-8} {40 0} 1e-6 20]
} -match near -result {20.0 1e-9 20.0 1e-9}

test gain_span-2.1 {fall beyond the law} -body {
    meas::gain_span $currents $gains 1e-6 40
} -returnCodes error -match glob -result {meas::gain_span: current * lies outside the law}

test gain_span-2.2 {missing fall} -body {
    meas::gain_span $currents $gains 1e-6 {}
} -returnCodes error -match glob -result {meas::gain_span: fall is not a finite number*}

# single pole at 150 kHz on 30 dB, 40 points a decade from 1 kHz
set freqs {}
for {set index 0} {$index <= 120} {incr index} {
    lappend freqs [expr {1e3 * pow(10.0, $index / 40.0)}]
}
set response [lmap f $freqs {expr {30.0 - 10.0 * log10(1.0 + pow($f / 150e3, 2))}}]

test corner_frequency-1.1 {single pole} -body {
    meas::corner_frequency $freqs $response
} -match near -result {150e3 3e3}

test corner_frequency-1.2 {other drop} -body {
    meas::corner_frequency $freqs $response 10
} -match near -result {450e3 10e3}

test corner_frequency-2.1 {gain that never falls} -body {
    meas::corner_frequency $freqs [lmap f $freqs {expr {30.0}}]
} -returnCodes error -match glob -result {meas::corner_frequency: the gain never falls 3.0 dB*}

test corner_frequency-2.2 {garbled frequency} -body {
    meas::corner_frequency {1e3 x 1e5} {30 29 20}
} -returnCodes error -match glob -result {meas::corner_frequency: freqs element 1 is not a finite number*}

cleanupTests
