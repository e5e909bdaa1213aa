source [file join [file dirname [info script]] helpers.tcl]

set ngspice { time            v(slice)        v(irq)         
 0.00000000e+00  1.80000000e+00  0.00000000e+00 
 1.00000000e-09  1.79000000e+00  2.00000000e-03 
 2.50000000e-09 -3.00000000e-01  1.80000000e+00 
}

test read_table-1.1 {columns in header order} -setup {
    set path [scratch_file $ngspice]
} -body {
    dict keys [meas::read_table $path]
} -cleanup {
    file delete $path
} -result {time v(slice) v(irq)}

test read_table-1.2 {values per column} -setup {
    set path [scratch_file $ngspice]
} -body {
    set table [meas::read_table $path]
    concat [dict get $table time] [dict get $table v(slice)] [dict get $table v(irq)]
} -cleanup {
    file delete $path
} -match near -result {
    0 1e-15 1e-9 1e-15 2.5e-9 1e-15
    1.8 1e-12 1.79 1e-12 -0.3 1e-12
    0 1e-12 2e-3 1e-12 1.8 1e-12
}

test read_table-1.3 {blank lines and carriage returns} -setup {
    set path [scratch_file "\ntime v(a)\r\n0 1\r\n\n1e-6 2\r\n"]
} -body {
    dict get [meas::read_table $path] v(a)
} -cleanup {
    file delete $path
} -match near -result {1 0 2 0}

test read_table-2.1 {missing file} -body {
    meas::read_table /nonexistent/bench.txt
} -returnCodes error -result {meas::read_table: no such file: /nonexistent/bench.txt}

test read_table-2.2 {no header} -setup {
    set path [scratch_file "0 1.8\n1e-6 1.7\n"]
} -body {
    meas::read_table $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {meas::read_table: * has no header of column names*}

test read_table-2.3 {ragged row} -setup {
    set path [scratch_file "time v(a)\n0 1\n1e-6\n2e-6 3\n"]
} -body {
    meas::read_table $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {meas::read_table: * line 3: expected 2 fields as in the header, found 1}

test read_table-2.4 {garbled number} -setup {
    set path [scratch_file "time v(a)\n0 1\n1e-6 1.2.3\n"]
} -body {
    meas::read_table $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {meas::read_table: * line 3, column v(a): not a finite number: "1.2.3"}

test read_table-2.5 {nan from a failed run} -setup {
    set path [scratch_file "time v(a)\n0 1\n1e-6 nan\n"]
} -body {
    meas::read_table $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*column v(a): not a finite number: "nan"}

test read_table-2.6 {header without rows} -setup {
    set path [scratch_file "time v(a)\n"]
} -body {
    meas::read_table $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {meas::read_table: * has a header but no data rows}

test read_table-2.7 {empty file} -setup {
    set path [scratch_file "\n\n"]
} -body {
    meas::read_table $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {meas::read_table: * is empty}

test read_table-2.8 {one scale per vector} -setup {
    set path [scratch_file "time v(a) time v(b)\n0 1 0 2\n"]
} -body {
    meas::read_table $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {meas::read_table: * repeats a column name*wr_singlescale*}

test column-1.1 {present column} -body {
    meas::column {time {0 1} v(a) {3 4}} v(a)
} -result {3 4}

test column-2.1 {missing column} -body {
    meas::column {time {0 1} v(a) {3 4}} v(b)
} -returnCodes error -result {meas::column: no column "v(b)", the table holds: time v(a)}

test column-2.2 {not a table} -body {
    meas::column {time {0 1} v(a)} v(a)
} -returnCodes error -result {meas::column: table is not a dictionary}

cleanupTests
