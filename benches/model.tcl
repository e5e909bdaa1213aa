# model bench: block simulations at the corner give the envelope model's parameters, and the
# model and the transistors then run the same attack steps
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root meas]
package require meas 1.0
source [file join $root meas model.tcl]
source [file join $root meas rect.tcl]

set dir [file normalize $env(SIGNOFF_DIR)]
set header [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set osdi [file join $root build model argil_env.osdi]
if {![file exists $osdi]} {
    error "model: $osdi is missing, run make first"
}

# a project deck at the corner: the corner's header and cells follow the title line, and
# the deck's own supply value and relative includes give way to them
proc deck_text {path} {
    global root header netlist
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set text [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.param vdd=} $line]} continue
        if {[regexp {^\.include (spice/\S+)$} $line -> file]} {
            set line ".include [file join $root $file]"
        }
        lappend text $line
    }
    return [join $text \n]
}

# each run in its own folder, which its post reads as SIGNOFF_DIR
proc start {name text} {
    global dir osdi
    set folder [file join $dir $name]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "osdi $osdi"
    close $channel
    set pipe [open [list | sh -c "cd '$folder' && exec ngspice -b run.sp > run.log 2>&1"] r]
    return [list $name $folder $pipe]
}

proc finish {run} {
    lassign $run name folder pipe
    if {[catch {close $pipe} message]} {
        error "model: the $name simulation failed ($message), see [file join $folder run.log]"
    }
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel
    foreach line [split $log \n] {
        if {[regexp {^\s*Error|simulation\(s\) aborted|failed!\s*$} $line]} {
            error "model: the $name simulation failed: [string trim $line]"
        }
    }
    return $folder
}

# figures printed by a project post as "name = number"
proc post {script folder} {
    global root env
    set env(SIGNOFF_DIR) $folder
    set output [exec tclsh [file join $root $script] 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name [meas::number post $name $value]
        }
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "model: no figure $name"
    }
    return [dict get $figures $name]
}

# transistor attack at carrier phase 0, beside the block simulations; it is stopped if the
# bench fails first, so no simulation outlives the bench
set text [deck_text [file join $root benches attack.spice]]
if {![regsub -line {^foreach phase .*$} $text {foreach phase 0} text]} {
    error "model: the attack deck has no phase loop"
}
set transistor [start attack $text]

try {
    # block simulations one after another, with the project's post where a block has one
    set blocks {}
    foreach block {vga vga_level ctrl peakdet peakdet_slew rect} {
        set run [start $block [deck_text [file join $root benches blocks $block.spice]]]
        set folder [finish $run]
        if {[file exists [file join $root benches blocks $block.tcl]]} {
            dict set blocks $block [post benches/blocks/$block.tcl $folder]
        }
    }
    set vga [dict get $blocks vga]
    set ctrl [dict get $blocks ctrl]
    set peakdet [dict get $blocks peakdet]
    set rect [dict get $blocks rect]
    set slew [meas::read_table [file join $dir peakdet_slew peakdet_slew.dat]]

    # gain from the preamp input to the VGA output at I_MAX, below the output pole
    set law [meas::read_table [file join $dir vga law.dat]]
    set fit [meas::law_fit [meas::column $law currents] [meas::column $law gains]]
    set law_slope [dict get $fit slope]
    set i_max [expr {[figure $ctrl imax_ua] * 1e-6}]
    set vga_pole [expr {[figure $vga pole_khz] * 1e3}]
    set gain_db [expr {[dict get $fit intercept] + $law_slope * 20 * log10($i_max)}]
    set gain_max [expr {pow(10, $gain_db / 20) * sqrt(1 + (100e3 / $vga_pole) ** 2)}]

    # preamp compression: gain at 40 mV over gain at 1 mV, at a fixed gain current
    set table [meas::read_table [file join $dir vga_level vga_level.dat]]
    set t [meas::column $table time]
    set vin [meas::column $table vin]
    set vout [meas::column $table vout]
    set small [expr {[meas::envelope $t $vout 100e-6 200e-6] / [meas::envelope $t $vin 100e-6 200e-6]}]
    set amplitude [meas::envelope $t $vin 500e-6 600e-6]
    set large [expr {[meas::envelope $t $vout 500e-6 600e-6] / $amplitude}]
    set input_scale [meas::tanh_scale $amplitude [expr {$large / $small}]]

    # rectifier: detector copy's crest per volt of VGA output at 30 mV, and the power law
    # between its crests at 30 and 70 mV
    set rect_gain [expr {[figure $rect crest_na] * 1e-9 / ([figure $rect in_low_mv] * 1e-3)}]
    set table [meas::read_table [file join $dir rect rect.dat]]
    set t [meas::column $table time]
    set ipk [meas::column $table ipk]
    set crest_high [rect::peak $t $ipk 550e-6 650e-6]
    set rect_power [expr {log($crest_high / ([figure $rect crest_na] * 1e-9))
        / log([figure $rect in_high_mv] / [figure $rect in_low_mv])}]

    # detector: tau_attack from its 1 dB step of rectified carrier, 1 ms settled before the step,
    # and the attack pair's limit from the rate of the held log 10 to 30 us after a 26 dB step;
    # each fit uses the other, so they are taken in turn four times, which settles both
    set tau_release [expr {[figure $peakdet tau_r_ms] * 1e-3}]
    set table [meas::read_table [file join $dir peakdet peakdet_normal.dat]]
    lassign [meas::segment [meas::column $table time] \
        [lmap value [meas::column $table i(vin)] {expr {abs($value)}}] 1e-3 3e-3] times input
    set t [meas::column $slew time]
    set held [meas::smooth $t [lmap value [meas::column $slew i(vth)] {expr {abs($value)}}] 10e-6]
    set rate [meas::log_rate $t $held 1.01e-3 1.03e-3]
    lassign [meas::segment $t [lmap value [meas::column $slew i(vin)] {expr {abs($value)}}] 0.5e-3 1.1e-3] \
        slew_times slew_input
    set excess_max Inf
    for {set pass 0} {$pass < 4} {incr pass} {
        set tau_attack [meas::fit_attack $times $input 2e-3 3e-3 \
            [expr {[figure $peakdet attack_us] * 1e-6}] $tau_release $excess_max]
        set excess_max [meas::fit_limit $slew_times $slew_input 1.01e-3 1.03e-3 $rate $tau_attack $tau_release]
    }

    # IENV over ITH before the step
    set env_ratio [expr {abs([meas::mean $t [meas::column $slew i(venv)] 0.9e-3 1e-3]
        / [meas::mean $t [meas::column $slew i(vth)] 0.9e-3 1e-3])}]

    # controller: a parabola through ln i_gain against ln IENV, released, from I_MAX / 60 to
    # 0.9 I_MAX of its sweep; alpha is its slope where it meets I_MAX, which is the knee
    set table [meas::read_table [file join $dir ctrl ctrl.dat]]
    set t [meas::column $table time]
    set envelope [meas::smooth $t [lmap value [meas::column $table i(venv)] {expr {abs($value)}}] 5e-6]
    set gain [meas::smooth $t [lmap value [meas::column $table i(vgain)] {expr {abs($value)}}] 5e-6]
    set clamp [meas::column $table v(clamp)]
    set knee_block [expr {[figure $ctrl knee_na] * 1e-9}]
    set xs {}
    set ys {}
    foreach time $t e $envelope g $gain c $clamp {
        if {$time >= 100e-6 && $time <= 1.7e-3 && $c < $env(SIGNOFF_VDD) / 2
                && $g >= $i_max / 60 && $g <= 0.9 * $i_max} {
            lappend xs [expr {log($e / $knee_block)}]
            lappend ys [expr {log($g / $i_max)}]
        }
    }
    lassign [meas::quadratic_fit $xs $ys] c0 c1 c2
    set u 0.0
    for {set pass 0} {$pass < 20} {incr pass} {
        set u [expr {$u - ($c0 + $c1 * $u + $c2 * $u * $u) / ($c1 + 2 * $c2 * $u)}]
    }
    if {abs($u) > 0.5} {
        error "model: the controller's law meets I_MAX at [expr {exp($u)}] times the block's knee"
    }
    set alpha [expr {-($c1 + 2 * $c2 * $u)}]
    set curvature [expr {-$c2}]
    set i_knee [expr {$knee_block * exp($u)}]

    # slicer threshold over the filtered on-level at 30 mV, from the rectifier bench's slicer
    set table [meas::read_table [file join $dir rect rect.dat]]
    set t [meas::column $table time]
    set on [meas::mean $t [meas::column $table sigdiff] 350e-6 400e-6]
    set margin [meas::mean $t [meas::column $table tripdiff] 350e-6 400e-6]
    set threshold_ratio [expr {1 - $margin / $on}]

    set parameters [list \
        gain_max $gain_max input_scale $input_scale law_slope $law_slope vga_pole $vga_pole \
        rect_gain $rect_gain rect_level [expr {[figure $rect in_low_mv] * 1e-3}] rect_power $rect_power \
        tau_attack $tau_attack tau_release $tau_release boost [figure $peakdet boost_ratio] \
        excess_max $excess_max env_ratio $env_ratio alpha $alpha curvature $curvature i_max $i_max i_knee $i_knee \
        tau_ctrl [expr {[figure $ctrl pole_us] * 1e-6}] gate_slope [expr {[figure $ctrl slope_mv_db] * 1e-3}] \
        threshold_ratio $threshold_ratio held_fraction [figure $peakdet held_frac] vdd $env(SIGNOFF_VDD)]

    # the model on the attack steps
    set model [join [lmap {name value} $parameters {format "%s=%.6g" $name $value}]]
    set text [string map [list @MODEL@ $model] {model: attack steps on the envelope model
    .param a1=1m a2=2m
    vstep stp 0 pwl(0 0 1.5m 0 1.5001m 1 2.5m 1)
    bsrc src 0 v = (a1 + (a2 - a1) * v(stp)) * sin(2 * 3.14159265 * 100k * time)
    rsrc src inp 15.9k
    nenv inp 0 vga held gate clamp slice argil_env_corner
    .model argil_env_corner argil_env @MODEL@
    * the hold starts at its floor, as after the preset, and the model's DC solution needs the hint
    .nodeset v(held)=-25.3
    .control
    set num_threads=1
    set wr_singlescale
    set wr_vecnames
    tran 0.1u 2.5m 0 0.1u
    wrdata model_lo.dat v(inp) v(vga) v(gate) v(clamp) v(held)
    alterparam a1=20m
    alterparam a2=40m
    reset
    tran 0.1u 2.5m 0 0.1u
    wrdata model_hi.dat v(inp) v(vga) v(gate) v(clamp) v(held)
    .endc
    .end}]
    set folder [finish [start model $text]]

    set taus {}
    foreach step {lo hi} {
        set table [meas::read_table [file join $folder model_$step.dat]]
        set fit [meas::attack_tau [meas::column $table time] [meas::column $table v(gate)] 1.5e-3 2.3e-3 2.5e-3]
        dict set taus model_$step [dict get $fit tau]
    }

    set folder [finish $transistor]
    foreach step {lo hi} {
        set table [meas::read_table [file join $folder attack_${step}_0.dat]]
        set fit [meas::attack_tau [meas::column $table time] [meas::column $table v(xdut.xctrl.mg)] 1.5e-3 2.3e-3 2.5e-3]
        dict set taus transistor_$step [dict get $fit tau]
    }

    # figures
    puts [format "vga_gain_max_db = %.3f" [expr {20 * log10($gain_max)}]]
    puts [format "input_scale_mv = %.2f" [expr {$input_scale * 1e3}]]
    puts [format "vga_law_slope = %.4f" $law_slope]
    puts [format "vga_pole_khz = %.2f" [expr {$vga_pole / 1e3}]]
    puts [format "rect_gain_na_mv = %.4f" [expr {$rect_gain * 1e6}]]
    puts [format "rect_power = %.4f" $rect_power]
    puts [format "held_frac_block = %.4f" [figure $peakdet held_frac]]
    puts [format "attack_block_us = %.2f" [figure $peakdet attack_us]]
    puts [format "tau_a_us = %.2f" [expr {$tau_attack * 1e6}]]
    puts [format "tau_r_ms = %.3f" [expr {$tau_release * 1e3}]]
    puts [format "boost = %.3f" [figure $peakdet boost_ratio]]
    puts [format "excess_max = %.3f" $excess_max]
    puts [format "env_ratio = %.4f" $env_ratio]
    puts [format "alpha = %.4f" $alpha]
    puts [format "curvature = %.4f" $curvature]
    puts [format "alpha_span = %.4f" [expr {[figure $ctrl span_db] / (20 * log10(2))}]]
    puts [format "imax_ua = %.4f" [expr {$i_max * 1e6}]]
    puts [format "knee_na = %.3f" [expr {$i_knee * 1e9}]]
    puts [format "knee_block_na = %.3f" [expr {$knee_block * 1e9}]]
    puts [format "ctrl_pole_us = %.3f" [figure $ctrl pole_us]]
    puts [format "gate_slope_mv_db = %.3f" [figure $ctrl slope_mv_db]]
    puts [format "threshold_ratio = %.4f" $threshold_ratio]
    foreach step {lo hi} {
        puts [format "tau_%s_model_us = %.2f" $step [expr {[dict get $taus model_$step] * 1e6}]]
        puts [format "tau_%s_transistor_us = %.2f" $step [expr {[dict get $taus transistor_$step] * 1e6}]]
    }
    puts [format "attack_err_pct = %.2f" [meas::worst_error_pct [list \
        [list [dict get $taus model_lo] [dict get $taus transistor_lo]] \
        [list [dict get $taus model_hi] [dict get $taus transistor_hi]]]]]
} on error {message options} {
    catch {exec kill {*}[pid [lindex $transistor 2]]}
    puts stderr [dict get $options -errorinfo]
    exit 1
}
