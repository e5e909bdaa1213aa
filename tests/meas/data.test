source [file join [file dirname [info script]] helpers.tcl]

# 24 bits over 6 ms, sent edges rise at 125 us, fall at 375, rise at 500, fall at 625 and so on
set bits {0 1 1 0 1 0 0 1 1 1 0 0 1 0 1 0 0 1 1 0 1 1 0 1}
set chips [manchester $bits]
set ideal [received $chips 10e-6 14e-6]

proc settle {edges args} {
    global chips
    return [meas::settle_time $edges $chips 0 {*}$args]
}

# first on pulse two chips long, then alternating chips to 4 ms
set longFirst {{0 1} {125e-6 1}}
for {set index 2} {$index < 32} {incr index} {
    lappend longFirst [list [expr {$index * 125e-6}] [expr {$index % 2}]]
}

test latency-1.1 {rising and falling latency} -body {
    set result [meas::latency $ideal $chips]
    list [dict get $result rise] [dict get $result fall]
} -match near -result {10e-6 1e-12 14e-6 1e-12}

test latency-1.2 {median ignores one late edge} -body {
    set edges $ideal
    set late [lsearch -all -index 1 $edges rise]
    set index [lindex $late 6]
    lset edges $index 0 [expr {[lindex $edges $index 0] + 40e-6}]
    set result [meas::latency $edges $chips]
    list [dict get $result rise] [dict get $result fall]
} -match near -result {10e-6 1e-12 14e-6 1e-12}

test latency-1.3 {edges before t_late are left out} -body {
    set early [received [lrange $chips 0 7] 50e-6 50e-6]
    set result [meas::latency [concat $early [from $ideal 1e-3]] $chips]
    list [dict get $result rise] [dict get $result fall]
} -match near -result {10e-6 1e-12 14e-6 1e-12}

test latency-2.1 {no edge after t_late} -body {
    meas::latency $ideal $chips -t_late 1
} -returnCodes error -result {meas::latency: 0 rise edges after 1.0 within the sent sequence, at least 2 are needed}

test latency-2.2 {sent sequence without a fall} -body {
    meas::latency $ideal {{0 1} {125e-6 1}}
} -returnCodes error -result {meas::latency: sent sequence has no fall edge}

test latency-2.3 {garbled edge time} -body {
    meas::latency [linsert $ideal 0 {t0 fall}] $chips
} -returnCodes error -result {meas::latency: edge 0 time is not a finite number: "t0"}

test latency-2.4 {garbled option value} -body {
    meas::latency $ideal $chips -t_late 1ms
} -returnCodes error -result {meas::latency: option -t_late is not a finite number: "1ms"}

test settle_time-1.1 {clean trace} -body {
    settle $ideal
} -result 0.0

test settle_time-1.2 {settles at 170 us} -body {
    settle [merged [from $ideal 200e-6] [us {{20 rise} {40 fall} {170 rise}}]]
} -match near -result {170e-6 5e-6}

test settle_time-1.3 {counted from the enable} -body {
    meas::settle_time [merged [from $ideal 200e-6] [us {{20 rise} {40 fall} {170 rise}}]] \
        $chips 50e-6
} -match near -result {120e-6 5e-6}

test settle_time-1.4 {extra glitch at 180 us} -body {
    settle [merged $ideal [us {{179.8 fall} {180.0 rise}}]]
} -match near -result {180e-6 1e-6}

test settle_time-1.5 {chatter after a true edge} -body {
    settle [merged $ideal [us {{511 fall} {512 rise}}]]
} -match near -result {512e-6 1e-6}

test settle_time-1.6 {chatter before a true edge} -body {
    set edges [merged [without $ideal 510e-6] \
        [us {{508 rise} {509 fall} {510 rise}}]]
    settle $edges
} -match near -result {509e-6 1e-6}

test settle_time-1.7 {missing pulse reads the missing fall plus its latency} -body {
    settle [without $ideal {885e-6 1139e-6}]
} -match near -result {1139e-6 0.5e-6}

test settle_time-1.8 {late edge} -body {
    set edges $ideal
    lset edges 3 0 669e-6
    settle $edges
} -match near -result {669e-6 0.5e-6}

test settle_time-1.9 {late edge inside a wider tolerance} -body {
    set edges $ideal
    lset edges 3 0 669e-6
    settle $edges -tol 40e-6
} -result 0.0

test settle_time-1.10 {wrong sample in the last chip} -body {
    settle [merged $ideal [us {{5940 rise}}]]
} -match near -result {5947.5e-6 0.5e-6}

test settle_time-1.11 {receiver dead until 245 us is not settled at 200 us} -body {
    set edges [merged [from [received $longFirst 10e-6 10e-6] 245e-6] [us {{245 rise}}]]
    expr {[meas::settle_time $edges $longFirst 0] >= 200e-6}
} -result 1

test settle_time-1.12 {receiver dead until 245 us reads its first edge} -body {
    set edges [merged [from [received $longFirst 10e-6 10e-6] 245e-6] [us {{245 rise}}]]
    meas::settle_time $edges $longFirst 0
} -match near -result {245e-6 0.5e-6}

test settle_time-2.1 {three edges} -body {
    settle [us {{1100 rise} {1200 fall} {1300 rise}}]
} -returnCodes error -result {meas::settle_time: 1 fall edges after 0.001 within the sent sequence, at least 2 are needed}

test settle_time-2.2 {edges that do not alternate} -body {
    settle [us {{100 rise} {200 rise}}]
} -returnCodes error -result {meas::settle_time: edges 0 and 1 are both rise, edges must alternate}

test settle_time-2.3 {garbled direction} -body {
    settle [us {{100 up}}]
} -returnCodes error -result {meas::settle_time: edge 0 has direction "up", not rise or fall}

test settle_time-2.4 {garbled sent level} -body {
    meas::settle_time $ideal {{0 1} {125e-6 2}} 0
} -returnCodes error -result {meas::settle_time: sent chip 1 has level "2", not 0 or 1}

test settle_time-2.5 {overlapping sent chips} -body {
    meas::settle_time $ideal {{0 1} {100e-6 0}} 0
} -returnCodes error -match glob -result {meas::settle_time: sent chip 1 starts at 0.0001, less than a chip after the one before}

test settle_time-2.6 {garbled enable time} -body {
    meas::settle_time $ideal $chips en
} -returnCodes error -result {meas::settle_time: enable time is not a finite number: "en"}

test settle_time-2.7 {unknown option} -body {
    settle $ideal -tolerance 1e-6
} -returnCodes error -result {meas::settle_time: unknown option "-tolerance", expected -tol or -t_late}

test settle_time-2.8 {edge without a direction} -body {
    settle {0.001}
} -returnCodes error -result {meas::settle_time: edge 0 is not a pair of time and direction: "0.001"}

test settle_time-2.9 {empty sent list} -body {
    meas::settle_time $ideal {} 0
} -returnCodes error -result {meas::settle_time: sent chip list is empty}

test chip_errors-1.1 {clean trace} -body {
    set result [meas::chip_errors $ideal $chips 10e-6 14e-6 0]
    lmap key {chip_errors bit_errors first_error_time} {dict get $result $key}
} -result {0 0 {}}

test chip_errors-1.2 {wrong chips in neighbouring bits} -body {
    set result [meas::chip_errors [received [flip $chips {5 6}] 10e-6 14e-6] $chips 10e-6 14e-6 0]
    lmap key {chip_errors bit_errors first_error_time} {dict get $result $key}
} -match near -result {2 0 2 0 699.5e-6 1e-12}

test chip_errors-1.3 {both chips of one bit wrong} -body {
    set result [meas::chip_errors [received [flip $chips {6 7}] 10e-6 14e-6] $chips 10e-6 14e-6 0]
    lmap key {chip_errors bit_errors first_error_time} {dict get $result $key}
} -match near -result {2 0 1 0 824.5e-6 1e-12}

test chip_errors-1.4 {chips before t0 are not counted} -body {
    set edges [received [flip $chips {5 6}] 10e-6 14e-6]
    set late [meas::chip_errors $edges $chips 10e-6 14e-6 1e-3]
    set middle [meas::chip_errors $edges $chips 10e-6 14e-6 750e-6]
    list [dict get $late chip_errors] [dict get $middle chip_errors] \
        [dict get $middle bit_errors] [dict get $middle first_error_time]
} -match near -result {0 0 1 0 1 0 824.5e-6 1e-12}

test chip_errors-1.5 {samples centred between unequal latencies} -body {
    set edges [received $chips 80e-6 0]
    list [dict get [meas::chip_errors $edges $chips 80e-6 0 0] chip_errors] \
        [expr {[dict get [meas::chip_errors $edges $chips 0 0 0] chip_errors] > 0}]
} -result {0 1}

test chip_errors-1.6 {no edge reads every on chip wrong} -body {
    set result [meas::chip_errors {} $chips 10e-6 14e-6 0]
    lmap key {chip_errors bit_errors first_error_time} {dict get $result $key}
} -match near -result {24 0 24 0 199.5e-6 1e-12}

test chip_errors-1.7 {no edge with the initial level high} -body {
    set result [meas::chip_errors {} $chips 10e-6 14e-6 0 -initial 1]
    lmap key {chip_errors bit_errors first_error_time} {dict get $result $key}
} -match near -result {24 0 24 0 74.5e-6 1e-12}

test chip_errors-2.1 {t0 after the last chip} -body {
    meas::chip_errors $ideal $chips 10e-6 14e-6 7e-3
} -returnCodes error -result {meas::chip_errors: no sent chip starts at or after 0.007}

test chip_errors-2.2 {garbled latency} -body {
    meas::chip_errors $ideal $chips 10us 14e-6 0
} -returnCodes error -result {meas::chip_errors: rising latency is not a finite number: "10us"}

test chip_errors-2.3 {initial level against the first edge} -body {
    meas::chip_errors $ideal $chips 10e-6 14e-6 0 -initial 1
} -returnCodes error -result {meas::chip_errors: initial level 1.0 disagrees with the first edge, a rise}

test chip_errors-2.4 {garbled sent chip} -body {
    meas::chip_errors $ideal {{0 1} {125e-6}} 10e-6 14e-6 0
} -returnCodes error -result {meas::chip_errors: sent chip 1 is not a pair of start time and level: "125e-6"}

# edges in us: rise 0, fall 127, rise 252, fall 374, rise 626, fall 873, rise 1124
set jittered [us {{0 rise} {127 fall} {252 rise} {374 fall} {626 rise} {873 fall} {1124 rise}}]

proc mirror {edges end} {
    set result {}
    foreach edge [lreverse $edges] {
        lassign $edge t direction
        lappend result [list [expr {$end - $t}] [expr {$direction eq "rise" ? "fall" : "rise"}]]
    }
    return $result
}

set classKeys {c2_min c2_max c3_min c3_max c4_min c4_max on_min on_max off_min off_max}
set classResult {
    123.5 1e-6 126 1e-6 187 1e-6 187 1e-6 249 1e-6 249.5 1e-6
    61 1e-6 123.5 1e-6 62.5 1e-6 126 1e-6 2 0 1 0 2 0 0 0
}

test pulse_classes-1.1 {classes and widths in clocks} -body {
    set result [meas::pulse_classes $jittered 2e-6]
    concat [lmap key $classKeys {dict get $result $key}] \
        [lmap key {c2_count c3_count c4_count other} {dict get $result $key}]
} -match near -result $classResult

test pulse_classes-1.2 {same intervals in the reverse order} -body {
    set result [meas::pulse_classes [mirror $jittered 1124e-6] 2e-6]
    concat [lmap key $classKeys {dict get $result $key}] \
        [lmap key {c2_count c3_count c4_count other} {dict get $result $key}]
} -match near -result $classResult

test pulse_classes-1.3 {unclassified intervals and empty classes} -body {
    set result [meas::pulse_classes [us {{0 rise} {125 fall} {700 rise} {825 fall}}] 1e-6]
    list [dict get $result c2_min] [dict get $result c4_max] \
        [lmap key {other c2_count on_min on_max off_min off_max} {dict get $result $key}]
} -match glob -result {{} {} {2 0 125.0* 125.0* 575.0* 575.0*}}

test pulse_classes-2.1 {too few edges} -body {
    meas::pulse_classes [us {{0 rise} {125 fall}}] 1e-6
} -returnCodes error -result {meas::pulse_classes: 2 edges hold no interval between edges of one direction}

test pulse_classes-2.2 {clock period not positive} -body {
    meas::pulse_classes $jittered 0
} -returnCodes error -result {meas::pulse_classes: clock period 0.0 is not positive}

test pulse_classes-2.3 {edges out of order} -body {
    meas::pulse_classes [us {{0 rise} {125 fall} {100 rise}}] 1e-6
} -returnCodes error -match glob -result {meas::pulse_classes: edge 2 at * comes before the edge ahead of it}

cleanupTests
