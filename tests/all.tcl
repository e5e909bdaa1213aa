package require Tcl 8.6

set root [file dirname [file normalize [info script]]]

proc test_files {directory} {
    set files [lsort [glob -nocomplain -directory $directory -types f *.test]]
    foreach folder [lsort [glob -nocomplain -directory $directory -types d *]] {
        lappend files {*}[test_files $folder]
    }
    return $files
}

# each file runs in its own interpreter, so one suite cannot disturb the next
set passed 0
set failed 0
foreach path [test_files $root] {
    set name [string range $path [string length $root]+1 end]
    set status [catch {exec [info nameofexecutable] $path {*}$argv 2>@1} output]
    puts $output
    if {![regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output \
            -> filePassed fileFailed]} {
        puts "$name: no summary from tcltest, counted as one failure"
        incr failed
        continue
    }
    incr passed $filePassed
    incr failed $fileFailed
    if {$status} {
        puts "$name: exited with an error, counted as one failure"
        incr failed
    }
}

# the correlator's self-checking Icarus bench, built by make test
set bench [file join $root .. build logic argil_corr_tb.vvp]
if {![file exists $bench]} {
    puts "logic bench: $bench is missing, counted as one failure"
    incr failed
} else {
    set status [catch {exec vvp -n -N $bench 2>@1} output]
    puts $output
    if {[regexp {(\d+) passed, (\d+) failed\s*$} $output -> benchPassed benchFailed]} {
        incr passed $benchPassed
        incr failed $benchFailed
    } else {
        puts "logic bench: no summary line, counted as one failure"
        incr failed
    }
    if {$status} {
        puts "logic bench: exited with an error, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed + $failed == 0}]
