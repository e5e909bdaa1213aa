# figures that take the envelope model's parameters from block simulations

# least-squares line of gain in dB against the gain current in dB
proc meas::law_fit {currents gains} {
    set caller meas::law_fit
    set currents [numbers $caller currents $currents]
    set gains [numbers $caller gains $gains]
    if {[llength $currents] != [llength $gains]} {
        error "$caller: [llength $currents] currents but [llength $gains] gains"
    }
    if {[llength $currents] < 2} {
        error "$caller: needs at least 2 points"
    }
    set xs {}
    foreach current $currents {
        if {$current <= 0} {
            error "$caller: gain current $current is not positive"
        }
        lappend xs [expr {20 * log10($current)}]
    }
    set count [llength $xs]
    set meanX [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set meanY [expr {[tcl::mathop::+ {*}$gains] / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $gains {
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
    }
    if {$sxx == 0} {
        error "$caller: every gain current is the same"
    }
    set slope [expr {$sxy / $sxx}]
    return [dict create slope $slope intercept [expr {$meanY - $slope * $meanX}]]
}

# least-squares parabola y = c0 + c1 x + c2 x^2, returned as {c0 c1 c2}
proc meas::quadratic_fit {xs ys} {
    set caller meas::quadratic_fit
    set xs [numbers $caller xs $xs]
    set ys [numbers $caller ys $ys]
    if {[llength $xs] != [llength $ys]} {
        error "$caller: [llength $xs] xs but [llength $ys] ys"
    }
    if {[llength $xs] < 3} {
        error "$caller: needs at least 3 points"
    }

    # normal equations, solved by Cramer's rule
    set sums [lrepeat 5 0.0]
    set moments [lrepeat 3 0.0]
    foreach x $xs y $ys {
        for {set k 0} {$k < 5} {incr k} {
            lset sums $k [expr {[lindex $sums $k] + $x ** $k}]
        }
        for {set k 0} {$k < 3} {incr k} {
            lset moments $k [expr {[lindex $moments $k] + $y * $x ** $k}]
        }
    }
    lassign $sums s0 s1 s2 s3 s4
    set matrix [list [list $s0 $s1 $s2] [list $s1 $s2 $s3] [list $s2 $s3 $s4]]
    set det [determinant $matrix]
    if {abs($det) <= 1e-12 * $s4 * $s2 * $s0} {
        error "$caller: the points do not fix a parabola"
    }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced [lmap row $matrix moment $moments {lreplace $row $column $column $moment}]
        lappend result [expr {[determinant $replaced] / $det}]
    }
    return $result
}

proc meas::determinant {m} {
    lassign $m a b c
    lassign $a a0 a1 a2
    lassign $b b0 b1 b2
    lassign $c c0 c1 c2
    return [expr {$a0 * ($b1 * $c2 - $b2 * $c1) - $a1 * ($b0 * $c2 - $b2 * $c0) + $a2 * ($b0 * $c1 - $b1 * $c0)}]
}

# input scale V of a tanh front end, V tanh(A / V), whose gain at amplitude A is `ratio` of its small-signal gain
proc meas::tanh_scale {amplitude ratio} {
    set caller meas::tanh_scale
    set amplitude [number $caller amplitude $amplitude]
    set ratio [number $caller ratio $ratio]
    if {$amplitude <= 0} {
        error "$caller: amplitude $amplitude is not positive"
    }
    if {$ratio <= 0.05 || $ratio >= 1} {
        error "$caller: gain ratio $ratio is outside the reach of a tanh"
    }

    # tanh(x) / x falls from 1 as x = A / V grows
    set low 1e-6
    set high 20.0
    while {$high - $low > 1e-9} {
        set x [expr {($low + $high) / 2}]
        if {tanh($x) / $x > $ratio} {
            set low $x
        } else {
            set high $x
        }
    }
    return [expr {$amplitude / (($low + $high) / 2)}]
}

# 63 % time of a gain change, read on the exponentiating gate after a 10 us average
proc meas::attack_tau {times gate t_step t_final0 t_final1} {
    set smooth [smooth $times $gate 10e-6]
    return [gain63 $times $smooth $t_step $t_final0 $t_final1 -min_change 1e-4]
}

# The log-domain detector on a recorded input current, by forward Euler on the record's own
# steps: the held log x rises at e / (1 + e / limit) / tau_attack while the input is above
# the held value, e = i / exp(x) - 1, and falls at 1 / tau_release. The limit is that of a
# tail-fed attack pair. It starts at 0.9 of the first 10 us crest.
proc meas::detector_response {times input tau_attack tau_release {limit Inf}} {
    set caller meas::detector_response
    lassign [record $caller $times $input times input] times input
    set tau_attack [number $caller tau_attack $tau_attack]
    set tau_release [number $caller tau_release $tau_release]
    if {$tau_attack <= 0 || $tau_release <= 0} {
        error "$caller: time constants must be positive"
    }
    if {$limit ne "Inf"} {
        set limit [number $caller limit $limit]
        if {$limit <= 0} {
            error "$caller: limit $limit is not positive"
        }
    }
    lassign [segment $times $input [lindex $times 0] [expr {[lindex $times 0] + 10e-6}]] - first
    set crest [tcl::mathfunc::max {*}$first]
    if {$crest <= 0} {
        error "$caller: no input current in the first 10 us"
    }
    set x [expr {log(0.9 * $crest)}]
    set held {}
    set previous [lindex $times 0]
    foreach t $times i $input {
        set dt [expr {$t - $previous}]
        set excess [expr {max($i * exp(-$x) - 1, 0.0)}]
        if {$limit ne "Inf"} {
            set excess [expr {$excess / (1 + $excess / $limit)}]
        }
        set x [expr {$x + $dt * ($excess / $tau_attack - 1.0 / $tau_release)}]
        lappend held [expr {exp($x)}]
        set previous $t
    }
    return $held
}

# 63 % time of the held log after a step, as the detector's block bench reads it
proc meas::held_attack {times held t_step t_end} {
    set smooth [smooth $times $held 10e-6]
    set logs [lmap value $smooth {expr {log(max($value, 1e-15))}}]
    return [dict get [gain63 $times $logs $t_step [expr {$t_end - 100e-6}] $t_end -min_change 0.02] tau]
}

# tau_attack that gives the detector equation the measured 63 % time on the same input
proc meas::fit_attack {times input t_step t_end attack tau_release {limit Inf}} {
    set caller meas::fit_attack
    set attack [number $caller attack $attack]
    if {$attack <= 0} {
        error "$caller: attack time $attack is not positive"
    }
    set low [expr {$attack / 50}]
    set high [expr {$attack * 2}]
    foreach bound [list $low $high] sign {-1 1} {
        set held [detector_response $times $input $bound $tau_release $limit]
        if {$sign * ([held_attack $times $held $t_step $t_end] - $attack) < 0} {
            error "$caller: no time constant from $low to $high s gives $attack s"
        }
    }
    while {$high / $low - 1 > 1e-4} {
        set middle [expr {sqrt($low * $high)}]
        set held [detector_response $times $input $middle $tau_release $limit]
        if {[held_attack $times $held $t_step $t_end] < $attack} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# limit that gives the detector equation the measured rate of its held log in [t0, t1]
proc meas::fit_limit {times input t0 t1 rate tau_attack tau_release} {
    set caller meas::fit_limit
    set rate [number $caller rate $rate]
    set low 0.05
    set high 1000.0
    foreach bound [list $low $high] sign {-1 1} {
        set held [smooth $times [detector_response $times $input $tau_attack $tau_release $bound] 10e-6]
        if {$sign * ([log_rate $times $held $t0 $t1] - $rate) < 0} {
            error "$caller: no limit from $low to $high gives a rate of $rate per second"
        }
    }
    while {$high / $low - 1 > 1e-4} {
        set middle [expr {sqrt($low * $high)}]
        set held [smooth $times [detector_response $times $input $tau_attack $tau_release $middle] 10e-6]
        if {[log_rate $times $held $t0 $t1] < $rate} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# growth rate of the log of a positive trace between two times
proc meas::log_rate {times values t0 t1} {
    set caller meas::log_rate
    lassign [record $caller $times $values] times values
    lassign [window $caller $times $t0 $t1] t0 t1
    set v0 [value_at $times $values $t0]
    set v1 [value_at $times $values $t1]
    if {$v0 <= 0 || $v1 <= 0} {
        error "$caller: the trace is not positive at $t0 and $t1"
    }
    return [expr {log($v1 / $v0) / ($t1 - $t0)}]
}

# worst |model / reference - 1| in percent over pairs of values
proc meas::worst_error_pct {pairs} {
    set caller meas::worst_error_pct
    if {![llength $pairs]} {
        error "$caller: no pairs"
    }
    set worst 0.0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "$caller: [show $pair] is not a pair"
        }
        lassign [numbers $caller pair $pair] model reference
        if {$reference == 0} {
            error "$caller: reference value is zero"
        }
        set worst [expr {max($worst, abs($model / $reference - 1) * 100)}]
    }
    return $worst
}
