# post of the settle bench: the latest settle time of its runs, and the acquisition diagnostics
lappend auto_path [file join [file dirname [info script]] .. meas]
package require meas 1.0

set dir $env(SIGNOFF_DIR)
set cases [file join [file dirname [info script]] .. tests cases]

# runs: chips from enable, a long first on-pulse, and EN at four phases of a chip into
# chips running since 200 us before it
set runs [list alternating alternating 0.0 long_first long_first 0.0]
foreach quarter {0 1 2 3} {
    lappend runs phase$quarter carrier_first [expr {200e-6 + $quarter * 31.25e-6}]
}

set worst 0.0
foreach {run chips t_en} $runs {
    set table [meas::read_table [file join $dir settle_$run.dat]]
    set t [meas::column $table time]
    set sent [meas::read_chips [file join $cases settle_$chips.chips]]
    set edges [meas::edges $t [meas::column $table v(slice)] 0.9]
    set settle [meas::settle_time $edges $sent $t_en -tol 25e-6 -t_late 1e-3]
    puts [format "t_%s_us = %.1f" $run [expr {$settle * 1e6}]]
    set worst [expr {max($worst, $settle)}]

    if {$run ne "alternating"} continue

    # clamp release
    set clamp [meas::column $table v(xdut.clamp)]
    # the clamp can glitch while the controller powers up, so take the first release after 10 us
    set falls [lmap e [meas::edges $t $clamp 0.9] {expr {[lindex $e 1] eq "fall" && [lindex $e 0] > 10e-6 ? [lindex $e 0] : [continue]}}]
    puts "clamp_releases = [llength $falls]"
    if {[llength $falls]} {
        puts [format "clamp_release_us = %.1f" [expr {[lindex $falls 0] * 1e6}]]
    }

    # held log against the crest log over each of the first on-chips, in mV
    set vc [meas::column $table v(xdut.xpk.vc)]
    set vi [meas::column $table v(xdut.ipk)]
    set k 0
    foreach chip $sent {
        lassign $chip start level
        if {!$level} continue
        set stop [expr {$start + 125e-6}]
        set top -1e9
        foreach time $t value $vi {
            if {$time >= $start && $time <= $stop && $value > $top} { set top $value }
        }
        if {$top == -1e9} {
            error "settle: no samples of the detector input in chip $k"
        }
        set held [meas::mean $t $vc [expr {$stop - 5e-6}] $stop]
        puts [format "held_minus_crest_chip%d_mv = %.2f" $k [expr {($held - $top) * 1e3}]]
        incr k
        if {$k == 4} break
    }

    # held value at 150 us over its value at the same chip phase ten chips later
    set held [meas::column $table held]
    set early [meas::mean $t $held 148e-6 152e-6]
    set late [meas::mean $t $held 1398e-6 1402e-6]
    puts [format "held_150us_ratio = %.4f" [expr {$early / $late}]]

    # vga input differential after coupling settles
    set diff [lmap a [meas::column $table v(xdut.xvga.g1p)] b [meas::column $table v(xdut.xvga.g1n)] {expr {$a - $b}}]
    puts [format "vga_in_100us_mv = %.3f" [expr {[meas::mean $t $diff 90e-6 110e-6] * 1e3}]]
}
puts [format "t_us = %.1f" [expr {$worst * 1e6}]]
