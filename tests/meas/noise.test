source [file join [file dirname [info script]] helpers.tcl]

# 10 Hz to 1 MHz, 50 points a decade, as .noise writes it
set freqs {}
for {set index 0} {$index <= 250} {incr index} {
    lappend freqs [expr {10.0 * pow(10.0, $index / 50.0)}]
}
set flat [lmap f $freqs {expr {10e-9}}]
set flicker [lmap f $freqs {expr {sqrt(1e-12 / $f)}}]

test integrate_noise-1.1 {flat density, band edges between grid points} -body {
    meas::integrate_noise $freqs $flat 50e3 200e3
} -match near -result [list [expr {10e-9 * sqrt(150e3)}] 1e-12]

test integrate_noise-1.2 {1/f density} -body {
    meas::integrate_noise $freqs $flicker 50e3 200e3
} -match near -result [list [expr {sqrt(1e-12 * log(4.0))}] 2e-9]

test integrate_noise-1.3 {density squared is integrated} -body {
    meas::integrate_noise {1 2 3} {1 1 3} 1 3
} -match near -result [list [expr {sqrt(1.0 + 5.0)}] 1e-12]

test integrate_noise-2.1 {band reversed} -body {
    meas::integrate_noise $freqs $flat 200e3 50e3
} -returnCodes error -match glob -result {meas::integrate_noise: band start * is not before its end *}

test integrate_noise-2.2 {band outside the grid} -body {
    meas::integrate_noise $freqs $flat 50e3 2e6
} -returnCodes error -match glob -result {meas::integrate_noise: band * lies outside the record*}

test integrate_noise-2.3 {negative density} -body {
    meas::integrate_noise {1 2 3} {1 -1 1} 1 3
} -returnCodes error -result {meas::integrate_noise: density -1.0 at 2.0 Hz is negative}

test integrate_noise-2.4 {repeated frequency} -body {
    meas::integrate_noise {1 2 2 3} {1 1 1 1} 1 3
} -returnCodes error -result {meas::integrate_noise: frequencies do not rise strictly (2.0 then 2.0)}

test integrate_noise-2.5 {garbled density} -body {
    meas::integrate_noise {1 2 3} {1 nan 1} 1 3
} -returnCodes error -result {meas::integrate_noise: densities element 1 is not a finite number: "nan"}

test integrate_noise_columns-1.1 {every contributor} -body {
    set result [meas::integrate_noise_columns \
        [dict create frequency $freqs onoise_spectrum $flat m1 $flicker] 50e3 200e3]
    list [expr {[dict keys $result] eq {onoise_spectrum m1}}] \
        [dict get $result onoise_spectrum] [dict get $result m1]
} -match near -result [list 1 0 [expr {10e-9 * sqrt(150e3)}] 1e-12 \
    [expr {sqrt(1e-12 * log(4.0))}] 2e-9]

test integrate_noise_columns-2.1 {no density column} -body {
    meas::integrate_noise_columns [dict create frequency $freqs] 50e3 200e3
} -returnCodes error -result {meas::integrate_noise_columns: table needs a frequency column and at least one density column}

test integrate_noise_columns-2.2 {bad column named} -body {
    meas::integrate_noise_columns [dict create frequency {1 2 3} a {1 1 1} b {1 x 1}] 1 3
} -returnCodes error -result {meas::integrate_noise_columns: column b: densities element 1 is not a finite number: "x"}

test db-1.1 {ratio in both orders} -body {
    list [meas::db 2 1] [meas::db 1 2] [meas::db 50e-3 1e-3]
} -match near -result {6.0206 1e-4 -6.0206 1e-4 33.9794 1e-4}

test db-2.1 {zero} -body {
    meas::db 0 1
} -returnCodes error -result {meas::db: ratio of 0.0 to 1.0 needs two positive values}

test db-2.2 {negative} -body {
    meas::db 1 -1
} -returnCodes error -result {meas::db: ratio of 1.0 to -1.0 needs two positive values}

test db-2.3 {garbled} -body {
    meas::db 1 {}
} -returnCodes error -result {meas::db: denominator is not a finite number: ""}

test worst_ratio_db-1.1 {largest over smallest in either order} -body {
    list [meas::worst_ratio_db {1 2 4}] [meas::worst_ratio_db {4 2 1}] [meas::worst_ratio_db {2 4 1 3}]
} -match near -result {12.0412 1e-4 12.0412 1e-4 12.0412 1e-4}

test worst_ratio_db-2.1 {one value} -body {
    meas::worst_ratio_db {5}
} -returnCodes error -result {meas::worst_ratio_db: needs at least 2 values, the list has 1}

test worst_ratio_db-2.2 {zero value} -body {
    meas::worst_ratio_db {1 0 2}
} -returnCodes error -result {meas::worst_ratio_db: value 0.0 is not positive}

test worst_ratio_db-2.3 {garbled value} -body {
    meas::worst_ratio_db {1 2dB}
} -returnCodes error -result {meas::worst_ratio_db: values element 1 is not a finite number: "2dB"}

cleanupTests
