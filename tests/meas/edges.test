source [file join [file dirname [info script]] helpers.tcl]

set pulseTimes {0 1 3 4 4.5 6 7}
set pulse {0 0 1.8 1.8 0 0 0.3}

# chatter around 0.9 V on both edges
set chatterTimes {0 1 2 3 4 5 6 7 8 9 10}
set chatter {0 0.95 0.85 0.95 0.85 1.8 1.8 0.85 0.95 0.85 0}

test edges-1.1 {interpolated crossings at the default threshold} -body {
    meas::edges $pulseTimes $pulse
} -result {{2.0 rise} {4.25 fall}}

test edges-1.2 {given threshold} -body {
    meas::edges $pulseTimes $pulse 0.45
} -result {{1.5 rise} {4.375 fall}}

test edges-1.3 {record starting high opens with a fall} -body {
    meas::edges {0 1 2 3} {1.8 1.8 0 1.8}
} -result {{1.5 fall} {2.5 rise}}

test edges-1.4 {chatter without hysteresis} -body {
    llength [meas::edges $chatterTimes $chatter]
} -result 8

test edges-1.5 {hysteresis keeps the last threshold crossing} -body {
    set result [meas::edges $chatterTimes $chatter 0.9 -hyst 0.2]
    list [lindex $result 0 1] [lindex $result 1 1] [lindex $result 0 0] [lindex $result 1 0] \
        [llength $result]
} -match glob -result {rise fall 4.0526* 8.5 2}

test edges-1.6 {hysteresis with the default threshold} -body {
    llength [meas::edges $chatterTimes $chatter -hyst 0.2]
} -result 2

test edges-1.7 {no crossing} -body {
    meas::edges {0 1 2} {0 0.5 0.2}
} -result {}

test edges-2.1 {garbled threshold} -body {
    meas::edges $pulseTimes $pulse 0.9V
} -returnCodes error -result {meas::edges: threshold is not a finite number: "0.9V"}

test edges-2.2 {hysteresis out of range} -body {
    meas::edges $pulseTimes $pulse 0.9 -hyst 1.5
} -returnCodes error -result {meas::edges: hysteresis 1.5 is not a fraction in [0, 1)}

test edges-2.3 {unknown option} -body {
    meas::edges $pulseTimes $pulse -hysteresis 0.1
} -returnCodes error -result {meas::edges: unknown option "-hysteresis", expected -hyst}

test edges-2.4 {garbled value} -body {
    meas::edges {0 1 2} {0 1.8 -}
} -returnCodes error -result {meas::edges: values element 2 is not a finite number: "-"}

test edges-2.5 {record of one point} -body {
    meas::edges {0} {1.8}
} -returnCodes error -result {meas::edges: needs at least 2 points, the record has 1}

test edges-2.6 {option without a value} -body {
    meas::edges $pulseTimes $pulse 0.9 -hyst
} -returnCodes error -result {meas::edges: option -hyst has no value}

test rises-1.1 {rising edges only} -body {
    meas::rises {0 1 2 3 4 5 6} {0 1.8 1.8 0 0 1.8 0} 0.9
} -result {0.5 4.5}

test rises-1.2 {default threshold} -body {
    meas::rises {0 1 2 3 4 5 6} {0 0.6 1.2 1.8 0 1.8 0}
} -result {1.5 4.5}

test rises-2.1 {garbled time} -body {
    meas::rises {0 1 t} {0 1.8 0} 0.9
} -returnCodes error -result {meas::rises: times element 2 is not a finite number: "t"}

cleanupTests
