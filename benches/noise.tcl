# post of the noise bench: input-referred noise in band and its largest generators
lappend auto_path [file join [file dirname [info script]] .. meas]
package require meas 1.0

set dir $env(SIGNOFF_DIR)
set f0 50e3
set f1 200e3
set shown 6

# operating point
set op [meas::read_table [file join $dir op.dat]]
set clamp [lindex [meas::column $op clamp] 0]
set supply [lindex [meas::column $op supply] 0]
if {$clamp < 0.5 * $supply} {
    error "noise: CLAMP is low ($clamp V) at the operating point, so the gain is not at its maximum"
}
puts [format "clamp = %.3f" $clamp]

# total
set table [meas::read_table [file join $dir noise.dat]]
set freqs [meas::column $table frequency]
set inoise [meas::column $table inoise_spectrum]
set onoise [meas::column $table onoise_spectrum]
set total [meas::integrate_noise $freqs $inoise $f0 $f1]
puts [format "in_uv = %.2f" [expr {$total * 1e6}]]
foreach f $freqs d $inoise {
    if {abs($f / 100e3 - 1) < 1e-3} {
        puts [format "in_100k_nv = %.2f" [expr {$d * 1e9}]]
    }
}

# the same output noise referred to the preamp input through the carrier gain
set carrier [meas::read_table [file join $dir carrier_gain.dat]]
set carrier_gain [meas::value_at [meas::column $carrier frequency] [meas::column $carrier preamp_in] 100e3]
set output [meas::integrate_noise $freqs $onoise $f0 $f1]
puts [format "in_preamp_uv = %.2f" [expr {$output / $carrier_gain * 1e6}]]

# wrdata repeats the frequency scale when it writes a whole plot, so the copy renames it
proc read_generators {path} {
    set channel [open $path]
    set header [gets $channel]
    set body [read $channel]
    close $channel
    set names [regexp -all -inline {\S+} $header]
    if {[lrange $names 0 1] ne {frequency frequency}} {
        error "noise: $path does not begin with the frequency scale"
    }
    set copy [file tempfile temporary]
    try {
        puts $copy [join [lreplace $names 1 1 scale] " "]
        puts -nonewline $copy $body
        close $copy
        set table [meas::read_table $temporary]
    } finally {
        file delete $temporary
    }
    return $table
}

# instance of a generator: a kit MOS, a part of a kit resistor, or a top-level resistor
proc instance_of {name} {
    if {[regexp {^onoise\.m\.(\S+)\.msky130_fd_pr__\w+$} $name -> path]} {
        return $path
    }
    if {[regexp {^onoise_r\.(\S+)\.x0\.(rbody|rhead)$} $name -> path]} {
        return $path
    }
    if {[regexp {^onoise_(r\w+)$} $name -> path] && ![regexp {_(thermal|1overf)$} $path]} {
        return $path
    }
    return ""
}

proc short_name {path} {
    regsub {^xdut\.} $path {} path
    set parts [lmap part [split $path .] {regsub {^x} $part {}}]
    regsub -all {[^a-z0-9_]} [string tolower [join $parts _]] _ name
    return $name
}

# generators referred to vin and integrated over the band
set generators [read_generators [file join $dir generators.dat]]
if {[meas::column $generators frequency] ne $freqs} {
    error "noise: generators.dat and noise.dat have different frequency grids"
}
set gain [lmap o $onoise i $inoise {
    if {$o <= 0 || $i <= 0} {
        error "noise: non-positive total density, the gain to the output cannot be found"
    }
    expr {$o / $i}
}]
set power [dict create]
set resistors 0
dict for {name density} $generators {
    set path [instance_of $name]
    if {$path eq ""} {
        continue
    }
    if {[string match onoise_r.xdut.* $name]} {
        incr resistors
    }
    set referred [lmap d $density g $gain {expr {$d / $g}}]
    set rms [meas::integrate_noise $freqs $referred $f0 $f1]
    if {![dict exists $power $path]} {
        dict set power $path 0.0
    }
    dict set power $path [expr {[dict get $power $path] + $rms * $rms}]
}
if {!$resistors} {
    error "noise: no res_high_po generator inside the receiver, the resistors made no noise"
}

set sum 0.0
dict for {path p} $power {
    set sum [expr {$sum + $p}]
}
puts [format "noise_listed_pct = %.1f" [expr {100.0 * sqrt($sum) / $total}]]

set ranked [lsort -stride 2 -index 1 -real -decreasing $power]
set printed {}
foreach {path p} [lrange $ranked 0 [expr {2 * $shown - 1}]] {
    lappend printed $path
}
foreach path {xdut.xvga.xrb1 xdut.xvga.xrb2} {
    if {[dict exists $power $path] && $path ni $printed} {
        lappend printed $path
    }
}
foreach path $printed {
    puts [format "noise_%s_uv = %.3f" [short_name $path] [expr {sqrt([dict get $power $path]) * 1e6}]]
}
