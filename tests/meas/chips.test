source [file join [file dirname [info script]] helpers.tcl]

test read_chips-1.1 {start times and levels in file order} -setup {
    set path [scratch_file "0.000145 1\n0.00027 0\n\n0.000395 1\n"]
} -body {
    meas::read_chips $path
} -cleanup {
    file delete $path
} -result {{0.000145 1} {0.00027 0} {0.000395 1}}

test read_chips-2.1 {missing file} -body {
    meas::read_chips /nonexistent/frame.chips
} -returnCodes error -result {meas::read_chips: no such file: /nonexistent/frame.chips}

test read_chips-2.2 {level other than 0 or 1} -setup {
    set path [scratch_file "0 1\n1.25e-4 2\n"]
} -body {
    meas::read_chips $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {meas::read_chips: * line 2: level is not 0 or 1: "2"}

test read_chips-2.3 {garbled start time} -setup {
    set path [scratch_file "0 1\n1.2x5e-4 0\n"]
} -body {
    meas::read_chips $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {meas::read_chips: * line 2 start is not a finite number: "1.2x5e-4"}

test read_chips-2.4 {start times out of order} -setup {
    set path [scratch_file "1.25e-4 1\n0 0\n"]
} -body {
    meas::read_chips $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {meas::read_chips: * line 2: start 0.0 does not follow 0.000125}

test read_chips-2.5 {empty file} -setup {
    set path [scratch_file "\n"]
} -body {
    meas::read_chips $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {meas::read_chips: * holds no chips}

test read_chips-2.6 {a line with one field} -setup {
    set path [scratch_file "0 1\n1.25e-4\n"]
} -body {
    meas::read_chips $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {meas::read_chips: * line 2: expected a start time and a level, found 1 fields}

cleanupTests
