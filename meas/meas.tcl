package require Tcl 8.6
package provide meas 1.0

namespace eval meas {
    namespace export read_table read_chips column envelope mean smooth gain63 edges rises \
        latency settle_time chip_errors pulse_classes integrate_noise \
        integrate_noise_columns db worst_ratio_db

    # manchester chip length of the 4 kbit/s link
    variable chip 125e-6
}

# input checks

proc meas::show {text} {
    if {[string length $text] > 40} {
        return "\"[string range $text 0 36]...\""
    }
    return "\"$text\""
}

proc meas::number {caller what text} {
    if {![string is double -strict $text] || [catch {expr {double($text)}} value]
            || abs($value) == Inf} {
        error "$caller: $what is not a finite number: [show $text]"
    }
    return $value
}

proc meas::numbers {caller what list} {
    if {[catch {llength $list}]} {
        error "$caller: $what is not a list"
    }
    set result {}
    set index 0
    foreach text $list {
        if {![string is double -strict $text] || [catch {expr {double($text)}} value]
                || abs($value) == Inf} {
            error "$caller: $what element $index is not a finite number: [show $text]"
        }
        lappend result $value
        incr index
    }
    return $result
}

proc meas::record {caller xs ys {xname times} {yname values}} {
    set xs [numbers $caller $xname $xs]
    set ys [numbers $caller $yname $ys]
    if {[llength $xs] != [llength $ys]} {
        error "$caller: [llength $xs] $xname but [llength $ys] $yname"
    }
    if {[llength $xs] < 2} {
        error "$caller: needs at least 2 points, the record has [llength $xs]"
    }
    set previous [lindex $xs 0]
    set index 0
    foreach x $xs {
        if {$x < $previous} {
            error "$caller: $xname go backwards at point $index ($previous then $x)"
        }
        set previous $x
        incr index
    }
    if {[lindex $xs end] == [lindex $xs 0]} {
        error "$caller: record spans no range of $xname"
    }
    return [list $xs $ys]
}

# a window may overhang the record by a hair because ngspice rounds the last time point
proc meas::window {caller xs x0 x1 {what window}} {
    set x0 [number $caller "$what start" $x0]
    set x1 [number $caller "$what end" $x1]
    if {$x0 >= $x1} {
        error "$caller: $what start $x0 is not before its end $x1"
    }
    set first [lindex $xs 0]
    set last [lindex $xs end]
    set slack [expr {1e-9 * ($last - $first)}]
    if {$x0 < $first - $slack || $x1 > $last + $slack} {
        error "$caller: $what \[$x0, $x1\] lies outside the record \[$first, $last\]"
    }
    return [list [expr {max($x0, $first)}] [expr {min($x1, $last)}]]
}

proc meas::options {caller defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$caller: option [lindex $arguments end] has no value"
    }
    set result [dict map {key value} $defaults {
        expr {$value eq {} ? {} : double($value)}
    }]
    foreach {name value} $arguments {
        set key [string range $name 1 end]
        if {[string index $name 0] ne "-" || ![dict exists $defaults $key]} {
            set known [lmap key [dict keys $defaults] {string cat - $key}]
            error "$caller: unknown option [show $name], expected [join $known { or }]"
        }
        dict set result $key [number $caller "option $name" $value]
    }
    return $result
}

# interpolation on a record

proc meas::locate {xs x} {
    set low 0
    set high [expr {[llength $xs] - 1}]
    if {$x >= [lindex $xs $high]} {
        return $high
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc meas::value_at {xs ys x} {
    set index [locate $xs $x]
    set xa [lindex $xs $index]
    set ya [lindex $ys $index]
    if {$x == $xa || $index == [llength $xs] - 1} {
        return $ya
    }
    set xb [lindex $xs $index+1]
    set yb [lindex $ys $index+1]
    return [expr {$ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa)}]
}

proc meas::segment {xs ys x0 x1} {
    set segmentXs [list $x0]
    set segmentYs [list [value_at $xs $ys $x0]]
    set last [locate $xs $x1]
    for {set index [expr {[locate $xs $x0] + 1}]} {$index <= $last} {incr index} {
        set x [lindex $xs $index]
        if {$x > $x0 && $x < $x1} {
            lappend segmentXs $x
            lappend segmentYs [lindex $ys $index]
        }
    }
    lappend segmentXs $x1
    lappend segmentYs [value_at $xs $ys $x1]
    return [list $segmentXs $segmentYs]
}

proc meas::area {xs ys} {
    set sum 0.0
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] \
            ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        set sum [expr {$sum + ($xb - $xa) * ($ya + $yb) / 2.0}]
    }
    return $sum
}

proc meas::median {list} {
    set sorted [lsort -real $list]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

proc meas::nearest_index {sorted x} {
    set best -1
    set distance Inf
    set index 0
    foreach item $sorted {
        if {abs($item - $x) < $distance} {
            set distance [expr {abs($item - $x)}]
            set best $index
        }
        incr index
    }
    return $best
}

# tables

proc meas::read_table {path} {
    set caller meas::read_table
    if {![file isfile $path]} {
        error "$caller: no such file: $path"
    }
    if {[catch {open $path r} channel]} {
        error "$caller: cannot open $path: $channel"
    }
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set names {}
    set rows 0
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }

        # header
        if {![llength $names]} {
            foreach field $fields {
                if {[string is double -strict $field]} {
                    error "$caller: $path has no header of column names\
                        (line $lineNumber starts with numbers, set wr_vecnames in the bench)"
                }
            }
            if {[llength [lsort -unique $fields]] != [llength $fields]} {
                error "$caller: $path repeats a column name in its header\
                    ([join $fields { }]), set wr_singlescale in the bench"
            }
            set names $fields
            set columnCount [llength $names]
            for {set index 0} {$index < $columnCount} {incr index} {
                set data($index) {}
            }
            continue
        }

        # data row
        if {[llength $fields] != $columnCount} {
            error "$caller: $path line $lineNumber: expected $columnCount fields\
                as in the header, found [llength $fields]"
        }
        set index 0
        foreach field $fields {
            if {![string is double -strict $field] || [catch {expr {double($field)}} value]
                    || abs($value) == Inf} {
                error "$caller: $path line $lineNumber, column [lindex $names $index]:\
                    not a finite number: [show $field]"
            }
            lappend data($index) $value
            incr index
        }
        incr rows
    }

    if {![llength $names]} {
        error "$caller: $path is empty"
    }
    if {!$rows} {
        error "$caller: $path has a header but no data rows"
    }
    set table [dict create]
    set index 0
    foreach name $names {
        dict set table $name $data($index)
        incr index
    }
    return $table
}

# sent chips as written by benches/frame.tcl: one "start level" pair a line
proc meas::read_chips {path} {
    set caller meas::read_chips
    if {![file isfile $path]} {
        error "$caller: no such file: $path"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    set chips {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != 2} {
            error "$caller: $path line $lineNumber: expected a start time and a level, found [llength $fields] fields"
        }
        lassign $fields start level
        set start [number $caller "$path line $lineNumber start" $start]
        if {$level ni {0 1}} {
            error "$caller: $path line $lineNumber: level is not 0 or 1: [show $level]"
        }
        if {[llength $chips] && $start <= [lindex $chips end 0]} {
            error "$caller: $path line $lineNumber: start $start does not follow [lindex $chips end 0]"
        }
        lappend chips [list $start $level]
    }
    if {![llength $chips]} {
        error "$caller: $path holds no chips"
    }
    return $chips
}

proc meas::column {table name} {
    if {[catch {dict size $table}]} {
        error "meas::column: table is not a dictionary"
    }
    if {![dict exists $table $name]} {
        error "meas::column: no column [show $name], the table holds: [join [dict keys $table] { }]"
    }
    return [dict get $table $name]
}

# waveform figures

# a window with fewer than 8 samples cannot show the peaks of a carrier cycle
proc meas::envelope {times values t0 t1} {
    set caller meas::envelope
    lassign [record $caller $times $values] times values
    lassign [window $caller $times $t0 $t1] t0 t1
    lassign [segment $times $values $t0 $t1] windowTimes windowValues
    if {[llength $windowValues] < 10} {
        error "$caller: window \[$t0, $t1\] holds [expr {[llength $windowValues] - 2}]\
            samples, at least 8 are needed"
    }
    set high [tcl::mathfunc::max {*}$windowValues]
    set low [tcl::mathfunc::min {*}$windowValues]
    return [expr {($high - $low) / 2.0}]
}

proc meas::mean {times values t0 t1} {
    set caller meas::mean
    lassign [record $caller $times $values] times values
    lassign [window $caller $times $t0 $t1] t0 t1
    lassign [segment $times $values $t0 $t1] windowTimes windowValues
    return [expr {[area $windowTimes $windowValues] / ($t1 - $t0)}]
}

proc meas::running {times values integral index t} {
    set ta [lindex $times $index]
    set va [lindex $values $index]
    if {$t == $ta || $index == [llength $times] - 1} {
        return [lindex $integral $index]
    }
    set tb [lindex $times $index+1]
    set vb [lindex $values $index+1]
    set vt [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
    return [expr {[lindex $integral $index] + ($t - $ta) * ($va + $vt) / 2.0}]
}

# the window is centred so the average adds no delay, and it is cut short at the record ends
proc meas::smooth {times values width} {
    set caller meas::smooth
    lassign [record $caller $times $values] times values
    set width [number $caller width $width]
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$width <= 0} {
        error "$caller: width $width is not positive"
    }
    if {$width > $last - $first} {
        error "$caller: width $width is longer than the record \[$first, $last\]"
    }

    # running integral
    set integral {0.0}
    set sum 0.0
    foreach ta [lrange $times 0 end-1] tb [lrange $times 1 end] \
            va [lrange $values 0 end-1] vb [lrange $values 1 end] {
        set sum [expr {$sum + ($tb - $ta) * ($va + $vb) / 2.0}]
        lappend integral $sum
    }

    # moving window
    set half [expr {$width / 2.0}]
    set count [llength $times]
    set low 0
    set high 0
    set result {}
    foreach t $times {
        set start [expr {max($first, $t - $half)}]
        set end [expr {min($last, $t + $half)}]
        while {$low < $count - 1 && [lindex $times $low+1] <= $start} {
            incr low
        }
        while {$high < $count - 1 && [lindex $times $high+1] <= $end} {
            incr high
        }
        set below [running $times $values $integral $low $start]
        set above [running $times $values $integral $high $end]
        lappend result [expr {($above - $below) / ($end - $start)}]
    }
    return $result
}

proc meas::gain63 {times values t_step t_final0 t_final1 args} {
    set caller meas::gain63
    set minimum [dict get [options $caller {min_change 1e-6} $args] min_change]
    lassign [record $caller $times $values] times values
    set t_step [number $caller "step time" $t_step]
    if {$t_step - 20e-6 < [lindex $times 0] || $t_step >= [lindex $times end]} {
        error "$caller: step at $t_step needs 20 us of record before it and some after,\
            the record is \[[lindex $times 0], [lindex $times end]\]"
    }
    lassign [window $caller $times $t_final0 $t_final1 "final window"] t_final0 t_final1
    if {$t_final0 <= $t_step} {
        error "$caller: final window starts at $t_final0, not after the step at $t_step"
    }

    # levels
    lassign [segment $times $values [expr {$t_step - 20e-6}] $t_step] windowTimes windowValues
    set initial [expr {[area $windowTimes $windowValues] / 20e-6}]
    lassign [segment $times $values $t_final0 $t_final1] windowTimes windowValues
    set final [expr {[area $windowTimes $windowValues] / ($t_final1 - $t_final0)}]
    set change [expr {$final - $initial}]
    if {abs($change) < $minimum} {
        error "$caller: change of $change from $initial to $final is below the minimum $minimum"
    }
    set sign [expr {$change > 0 ? 1.0 : -1.0}]

    # time constant, taken before the final window opens
    set target [expr {$initial + (1.0 - exp(-1.0)) * $change}]
    lassign [segment $times $values $t_step $t_final0] windowTimes windowValues
    set crossing {}
    set previousTime {}
    foreach t $windowTimes v $windowValues {
        if {$sign * ($v - $target) >= 0} {
            if {$previousTime eq {}} {
                set crossing $t
            } else {
                set crossing [expr {$previousTime
                    + ($target - $previousValue) * ($t - $previousTime) / ($v - $previousValue)}]
            }
            break
        }
        set previousTime $t
        set previousValue $v
    }
    if {$crossing eq {}} {
        error "$caller: trace does not cover 63.2% of the change from $initial to $final\
            between the step at $t_step and the final window at $t_final0"
    }

    # overshoot past the final level
    lassign [segment $times $values $t_step $t_final1] windowTimes windowValues
    set beyond 0.0
    foreach v $windowValues {
        set beyond [expr {max($beyond, $sign * ($v - $final))}]
    }

    return [dict create tau [expr {$crossing - $t_step}] initial $initial final $final \
        overshoot [expr {$beyond / abs($change)}]]
}

# edges

# with hysteresis an edge is reported when the band is cleared, at the time of the
# last threshold crossing before that
proc meas::edges {times values args} {
    set caller meas::edges
    set threshold 0.9
    set first [lindex $args 0]
    if {[llength $args] && ([string index $first 0] ne "-" || [string is double -strict $first])} {
        set threshold [number $caller threshold [lindex $args 0]]
        set args [lrange $args 1 end]
    }
    set hysteresis [dict get [options $caller {hyst 0.0} $args] hyst]
    if {$hysteresis < 0 || $hysteresis >= 1} {
        error "$caller: hysteresis $hysteresis is not a fraction in \[0, 1)"
    }
    lassign [record $caller $times $values] times values

    set band [expr {$hysteresis * abs($threshold)}]
    set high [expr {[lindex $values 0] > $threshold}]
    set up {}
    set down {}
    set result {}
    foreach ta [lrange $times 0 end-1] tb [lrange $times 1 end] \
            va [lrange $values 0 end-1] vb [lrange $values 1 end] {
        if {$va <= $threshold && $vb > $threshold} {
            set up [expr {$ta + ($threshold - $va) * ($tb - $ta) / ($vb - $va)}]
        } elseif {$va >= $threshold && $vb < $threshold} {
            set down [expr {$ta + ($threshold - $va) * ($tb - $ta) / ($vb - $va)}]
        }
        if {!$high && $vb > $threshold + $band} {
            lappend result [list $up rise]
            set high 1
        } elseif {$high && $vb < $threshold - $band} {
            lappend result [list $down fall]
            set high 0
        }
    }
    return $result
}

proc meas::rises {times values args} {
    if {[catch {edges $times $values {*}$args} result]} {
        error [string map {meas::edges: meas::rises:} $result]
    }
    return [lmap edge $result {
        if {[lindex $edge 1] ne "rise"} continue
        lindex $edge 0
    }]
}

# edge and chip lists

proc meas::edge_list {caller edges} {
    if {[catch {llength $edges}]} {
        error "$caller: edge list is not a list"
    }
    set result {}
    set previousTime -Inf
    set previousDirection {}
    set index 0
    foreach edge $edges {
        if {[catch {llength $edge} size] || $size != 2} {
            error "$caller: edge $index is not a pair of time and direction: [show $edge]"
        }
        lassign $edge t direction
        set t [number $caller "edge $index time" $t]
        if {$direction ni {rise fall}} {
            error "$caller: edge $index has direction [show $direction], not rise or fall"
        }
        if {$t < $previousTime} {
            error "$caller: edge $index at $t comes before the edge ahead of it"
        }
        if {$direction eq $previousDirection} {
            error "$caller: edges [expr {$index - 1}] and $index are both $direction,\
                edges must alternate"
        }
        lappend result [list $t $direction]
        set previousTime $t
        set previousDirection $direction
        incr index
    }
    return $result
}

proc meas::sent_chips {caller sent} {
    variable chip
    if {[catch {llength $sent} count]} {
        error "$caller: sent chip list is not a list"
    }
    if {!$count} {
        error "$caller: sent chip list is empty"
    }
    set result {}
    set previous {}
    set index 0
    foreach item $sent {
        if {[catch {llength $item} size] || $size != 2} {
            error "$caller: sent chip $index is not a pair of start time and level: [show $item]"
        }
        lassign $item start level
        set start [number $caller "sent chip $index start" $start]
        if {![string is double -strict $level] || ($level != 0 && $level != 1)} {
            error "$caller: sent chip $index has level [show $level], not 0 or 1"
        }
        set level [expr {$level == 1}]
        if {$previous ne {} && $start < $previous + $chip * (1 - 1e-6)} {
            error "$caller: sent chip $index starts at $start, less than a chip after the one before"
        }
        lappend result [list $start $level]
        set previous $start
        incr index
    }
    return $result
}

# the carrier is off before the first chip and in any gap between chips
proc meas::sent_edges {chips} {
    variable chip
    set edges {}
    set level 0
    set end {}
    foreach item $chips {
        lassign $item start value
        if {$end ne {} && $start > $end + 1e-3 * $chip && $level} {
            lappend edges [list $end fall]
            set level 0
        }
        if {$value != $level} {
            lappend edges [list $start [expr {$value ? "rise" : "fall"}]]
            set level $value
        }
        set end [expr {$start + $chip}]
    }
    return $edges
}

proc meas::of_direction {edges direction} {
    return [lmap edge $edges {
        if {[lindex $edge 1] ne $direction} continue
        lindex $edge 0
    }]
}

proc meas::initial_level {edges} {
    if {![llength $edges]} {
        return 0
    }
    return [expr {[lindex $edges 0 1] eq "fall"}]
}

# wrong chips as {sample_time chip_index}, for chips that start at t0 or later
proc meas::wrong_chips {edges initial chips shift t0} {
    variable chip
    set result {}
    set level $initial
    set next 0
    set count [llength $edges]
    set index -1
    foreach item $chips {
        incr index
        lassign $item start value
        if {$start < $t0 - 1e-6 * $chip} {
            continue
        }
        set sample [expr {$start + $chip / 2.0 + $shift}]
        while {$next < $count && [lindex $edges $next 0] <= $sample} {
            set level [expr {[lindex $edges $next 1] eq "rise"}]
            incr next
        }
        if {$level != $value} {
            lappend result [list $sample $index]
        }
    }
    return $result
}

proc meas::estimate_latency {caller edges chips t_late} {
    variable chip
    set end [expr {[lindex $chips end 0] + $chip}]
    set sentEdges [sent_edges $chips]
    foreach direction {rise fall} {
        if {![llength [of_direction $sentEdges $direction]]} {
            error "$caller: sent sequence has no $direction edge"
        }
    }
    set result {}
    foreach direction {rise fall} {
        set reference [of_direction $sentEdges $direction]
        set delays {}
        foreach t [of_direction $edges $direction] {
            if {$t <= $t_late || $t >= $end} {
                continue
            }
            lappend delays [expr {$t - [lindex $reference [nearest_index $reference $t]]}]
        }
        if {[llength $delays] < 2} {
            error "$caller: [llength $delays] $direction edges after $t_late within the sent\
                sequence, at least 2 are needed"
        }
        dict set result $direction [median $delays]
    }
    return $result
}

# data figures

proc meas::latency {edges sent args} {
    set caller meas::latency
    set t_late [dict get [options $caller {t_late 1e-3} $args] t_late]
    set edges [edge_list $caller $edges]
    set chips [sent_chips $caller $sent]
    return [estimate_latency $caller $edges $chips $t_late]
}

# received edges past the end of the sequence are left out, since the carrier state
# after the last chip is not known
proc meas::settle_time {edges sent t_en args} {
    variable chip
    set caller meas::settle_time
    set options [options $caller {tol 25e-6 t_late 1e-3} $args]
    set tolerance [dict get $options tol]
    set t_en [number $caller "enable time" $t_en]
    set edges [edge_list $caller $edges]
    set chips [sent_chips $caller $sent]
    set latency [estimate_latency $caller $edges $chips [dict get $options t_late]]
    set end [expr {[lindex $chips end 0] + $chip}]

    # wrong samples
    set events {}
    set wrong [wrong_chips $edges [initial_level $edges] $chips [dict get $latency rise] -Inf]
    foreach item $wrong {
        lappend events [lindex $item 0]
    }

    # missing, extra and misplaced edges
    foreach direction {rise fall} {
        set shift [dict get $latency $direction]
        set expected [lmap t [of_direction [sent_edges $chips] $direction] {
            expr {$t + $shift}
        }]
        array unset claim
        foreach t [of_direction $edges $direction] {
            if {$t >= $end} {
                continue
            }
            set index [nearest_index $expected $t]
            set target [lindex $expected $index]
            if {abs($t - $target) > $tolerance} {
                lappend events $t
            } elseif {![info exists claim($index)]} {
                set claim($index) $t
            } elseif {abs($t - $target) < abs($claim($index) - $target)} {
                lappend events $claim($index)
                set claim($index) $t
            } else {
                lappend events $t
            }
        }
        set index 0
        foreach t $expected {
            if {![info exists claim($index)]} {
                lappend events $t
            }
            incr index
        }
    }

    if {![llength $events]} {
        return 0.0
    }
    return [expr {max(0.0, [tcl::mathfunc::max {*}$events] - $t_en)}]
}

# samples sit at the centre of the received chip, which is shifted by the mean of
# the two latencies whatever the chip level
proc meas::chip_errors {edges sent latency_rise latency_fall t0 args} {
    variable chip
    set caller meas::chip_errors
    set initial [dict get [options $caller {initial {}} $args] initial]
    set latency_rise [number $caller "rising latency" $latency_rise]
    set latency_fall [number $caller "falling latency" $latency_fall]
    set t0 [number $caller "start time" $t0]
    set edges [edge_list $caller $edges]
    set chips [sent_chips $caller $sent]
    if {$t0 > [lindex $chips end 0] + 1e-6 * $chip} {
        error "$caller: no sent chip starts at or after $t0"
    }
    if {$initial eq {}} {
        set initial [initial_level $edges]
    } elseif {$initial != 0 && $initial != 1} {
        error "$caller: initial level $initial is not 0 or 1"
    } elseif {[llength $edges] && $initial != [initial_level $edges]} {
        error "$caller: initial level $initial disagrees with the first edge, a [lindex $edges 0 1]"
    } else {
        set initial [expr {$initial == 1}]
    }

    set shift [expr {($latency_rise + $latency_fall) / 2.0}]
    set wrong [wrong_chips $edges $initial $chips $shift $t0]
    set bits {}
    foreach item $wrong {
        lappend bits [expr {[lindex $item 1] / 2}]
    }
    set first {}
    if {[llength $wrong]} {
        set first [lindex $wrong 0 0]
    }
    return [dict create chip_errors [llength $wrong] \
        bit_errors [llength [lsort -unique -integer $bits]] first_error_time $first]
}

proc meas::pulse_classes {edges clock_period} {
    variable chip
    set caller meas::pulse_classes
    set clock_period [number $caller "clock period" $clock_period]
    if {$clock_period <= 0} {
        error "$caller: clock period $clock_period is not positive"
    }
    set edges [edge_list $caller $edges]
    if {[llength $edges] < 3} {
        error "$caller: [llength $edges] edges hold no interval between edges of one direction"
    }

    # repeat intervals
    foreach key {c2 c3 c4 on off} {
        set found($key) {}
    }
    set other 0
    foreach direction {rise fall} {
        set times [of_direction $edges $direction]
        foreach ta [lrange $times 0 end-1] tb [lrange $times 1 end] {
            set length [expr {round(($tb - $ta) / $chip)}]
            if {$length in {2 3 4}} {
                lappend found(c$length) [expr {($tb - $ta) / $clock_period}]
            } else {
                incr other
            }
        }
    }

    # pulse widths
    foreach ea [lrange $edges 0 end-1] eb [lrange $edges 1 end] {
        set key [expr {[lindex $ea 1] eq "rise" ? "on" : "off"}]
        lappend found($key) [expr {([lindex $eb 0] - [lindex $ea 0]) / $clock_period}]
    }

    set result [dict create]
    foreach key {c2 c3 c4 on off} {
        if {[llength $found($key)]} {
            dict set result ${key}_min [tcl::mathfunc::min {*}$found($key)]
            dict set result ${key}_max [tcl::mathfunc::max {*}$found($key)]
        } else {
            dict set result ${key}_min {}
            dict set result ${key}_max {}
        }
        dict set result ${key}_count [llength $found($key)]
    }
    dict set result other $other
    return $result
}

# noise

proc meas::integrate_noise {freqs density f0 f1} {
    set caller meas::integrate_noise
    lassign [record $caller $freqs $density frequencies densities] freqs density
    set previous -Inf
    foreach f $freqs d $density {
        if {$f <= $previous} {
            error "$caller: frequencies do not rise strictly ($previous then $f)"
        }
        if {$d < 0} {
            error "$caller: density $d at $f Hz is negative"
        }
        set previous $f
    }
    lassign [window $caller $freqs $f0 $f1 band] f0 f1

    # the trapezoid runs on density squared, so the band edges are interpolated on it too
    set power [lmap d $density {expr {$d * $d}}]
    lassign [segment $freqs $power $f0 $f1] bandFreqs bandPower
    return [expr {sqrt([area $bandFreqs $bandPower])}]
}

proc meas::integrate_noise_columns {table f0 f1} {
    set caller meas::integrate_noise_columns
    if {[catch {dict size $table} size]} {
        error "$caller: table is not a dictionary"
    }
    if {$size < 2} {
        error "$caller: table needs a frequency column and at least one density column"
    }
    set freqs [lindex [dict values $table] 0]
    set result [dict create]
    foreach name [lrange [dict keys $table] 1 end] {
        if {[catch {integrate_noise $freqs [dict get $table $name] $f0 $f1} rms]} {
            error "$caller: column $name: [string map {{meas::integrate_noise: } {}} $rms]"
        }
        dict set result $name $rms
    }
    return $result
}

# ratios

proc meas::db {a b} {
    set a [number meas::db numerator $a]
    set b [number meas::db denominator $b]
    if {$a <= 0 || $b <= 0} {
        error "meas::db: ratio of $a to $b needs two positive values"
    }
    return [expr {20.0 * log10($a / $b)}]
}

proc meas::worst_ratio_db {values} {
    set values [numbers meas::worst_ratio_db values $values]
    if {[llength $values] < 2} {
        error "meas::worst_ratio_db: needs at least 2 values, the list has [llength $values]"
    }
    foreach value $values {
        if {$value <= 0} {
            error "meas::worst_ratio_db: value $value is not positive"
        }
    }
    return [expr {20.0 * log10([tcl::mathfunc::max {*}$values] / [tcl::mathfunc::min {*}$values])}]
}
