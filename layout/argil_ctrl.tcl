load argil_ctrl -silent
drc off

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum [expr {min($x0, $x1)}]] [format %.3fum [expr {min($y0, $y1)}]] \
        [format %.3fum [expr {max($x0, $x1)}]] [format %.3fum [expr {max($y0, $y1)}]]
    paint $layer
}

proc patch {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# place a kit cell with its lower left corner at x y, return its bounding box in um
proc place {cell name x y args} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::$cell $name {*}$args
    select cell $name
    set bounds [lmap value [select bbox] {expr {$value * 0.005}}]
    select clear
    return $bounds
}

# terminals wait here until the tracks are placed: bundle net x y layer
set terminals {}
proc terminal {bundle net x y {layer metal2}} {
    lappend ::terminals [list $bundle $net $x $y $layer]
}

# nets of each bundle, in track order from the rows outwards; tracks this long couple
# tens of fF to their neighbours, so the clamp's logic nets sit apart from the analog
# ones, and no op-amp node lies beside a net that would close a positive feedback path
set tracks(low) {CLAMP CLB KZ ENB VSS NB GL N VE A2 OUT}
set tracks(middle) {VSS A1 VE A2 AT OUT GL IENV IB NB IGAIN MG OS VM EN CLAMP CLB KZ KT K2 K1 VDD}
set tracks(high) {IENV GL VE A1 A2 IB VDD ENB EN KZ CLB CLAMP}

set pitch 2.0
foreach index [lsearch -all $tracks(low) *] {
    set trackY(low,[lindex $tracks(low) $index]) [expr {-12.0 - $index * $pitch}]
}
foreach index [lsearch -all $tracks(middle) *] {
    set trackY(middle,[lindex $tracks(middle) $index]) [expr {12.0 + $index * $pitch}]
}

# rows: n below the middle tracks, p above them
set rowY(n) 0.0
set rowY(p) [expr {12.0 + [llength $tracks(middle)] * $pitch + 3.5}]
foreach index [lsearch -all $tracks(high) *] {
    set trackY(high,[lindex $tracks(high) $index]) [expr {$rowY(p) + 5.0 + $index * $pitch}]
}
set capY(low) [expr {-12.0 - [llength $tracks(low)] * $pitch - 2.0}]
set gap 1.6
set cursor(n) 0.0
set cursor(p) 0.0
set lastTap(n) 0.0
set lastTap(p) 0.0

# substrate or well tap tied through the middle bundle
proc tap {row} {
    global cursor rowY gap lastTap
    set x [expr {$cursor($row) + 0.6}]
    set y $rowY($row)
    if {$row eq "n"} {
        patch psubdiff $x $y 0.8 1.2
        patch psubdiffcont $x $y 0.4 0.8
        set net VSS
    } else {
        patch nsubdiff $x $y 0.8 1.2
        patch nsubdiffcont $x $y 0.4 0.8
        set net VDD
    }
    patch locali $x $y 0.4 0.8
    patch mcon $x $y 0.3 0.3
    patch via1 $x $y 0.26 0.32
    terminal middle $net $x $y
    set lastTap($row) $x
    set cursor($row) [expr {$x + 0.4 + $gap}]
}

# mos: name model w l drain gate source; S/D go to the middle bundle, gates away from it
# or, with side "in", to it as well
proc mos {row name model w l drain gate source {side away} {spread 1}} {
    global cursor rowY gap lastTap
    # a tap first wherever the far edge would pass 13 um from the last one (LU.2, LU.3)
    if {$spread && $cursor($row) + $l + 1.2 - $lastTap($row) > 13.0} {
        tap $row
    }
    set estimate [expr {$w + 1.0}]
    lassign [place $model $name $cursor($row) [expr {$rowY($row) - $estimate / 2.0}] \
        w $w l $l nf 1 guard 0] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    set offset [expr {$l / 2.0 + 0.145}]
    foreach net [list $drain $source] x [list [expr {$cx - $offset}] [expr {$cx + $offset}]] {
        patch via1 $x $cy 0.26 0.32
        if {$row eq "n"} {
            terminal middle $net $x $cy
        } else {
            # pmos stubs run on met4 so that they never meet the nmos stubs below
            stack $x $cy
            terminal middle $net $x $cy metal4
        }
    }
    if {$row eq "n"} {
        set yg [expr {$side eq "in" ? $cy + $w / 2.0 + 0.275 : $cy - $w / 2.0 - 0.275}]
        patch via1 $cx $yg 0.26 0.32
        terminal [expr {$side eq "in" ? "middle" : "low"}] $gate $cx $yg
    } elseif {$side eq "in"} {
        set yg [expr {$cy - $w / 2.0 - 0.32}]
        patch via1 $cx $yg 0.26 0.32
        stack $cx $yg
        terminal middle $gate $cx $yg metal4
    } else {
        set yg [expr {$cy + $w / 2.0 + 0.32}]
        patch via1 $cx $yg 0.26 0.32
        terminal high $gate $cx $yg
    }
    set cursor($row) [expr {$x1 + $gap}]
}

# via1 up to met4
proc stack {x y} {
    patch via2 $x $y 0.4 0.4
    patch metal3 $x $y 0.4 0.6
    patch via3 $x $y 0.4 0.4
}

# a matched group between taps, each unit name drain gate source, or a tap
proc group {row model w l units {side away}} {
    tap $row
    foreach unit $units {
        if {$unit eq "tap"} {
            tap $row
        } else {
            mos $row {*}[linsert $unit 1 $model $w $l] $side 0
        }
    }
    tap $row
}

# snake of n segments of length l, both ends at the bottom, tied to the low bundle
proc snake {name segments length first second} {
    global resistorCursor rowY
    set bottom [expr {$rowY(n) - 10.5}]
    lassign [place sky130_fd_pr__res_high_po_0p35 $name $resistorCursor $bottom \
        l $length nx $segments snake 1 guard 0] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set half [expr {($segments - 1) * 0.83 / 2.0}]
    foreach net [list $first $second] x [list [expr {$cx - $half}] [expr {$cx + $half}]] {
        pad $x [expr {$y0 + 0.6}]
        terminal low $net $x [expr {$y0 + 0.6}]
    }
    set resistorCursor [expr {$x1 + 3.0}]
}

# li end of a resistor up to a met2 stub
proc pad {x y} {
    patch mcon $x $y 0.29 0.29
    patch metal1 $x $y 0.35 0.35
    patch via1 $x $y 0.26 0.32
}

# mim below the low bundle: top plate and bottom plate
proc mim {name w top bottom} {
    global capCursor capY
    set y [expr {$capY(low) - $w - 0.4}]
    lassign [place sky130_fd_pr__cap_mim_m3_1 $name $capCursor $y w $w l $w] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    terminal low $top [expr {$cx - 1.5}] $cy metal4
    terminal low $bottom [expr {$cx + $w / 2.0 + 0.67}] $cy metal4
    set capCursor [expr {$x1 + 3.0}]
}

# nmos row: clamp comparator first, so that its nodes stay short
group n sky130_fd_pr__nfet_01v8_lvt 1 2 {
    {xDk1 VSS VSS VSS} {xMka K1 VM KT} {xMkb K2 OS KT} tap
    {xMkb2 KT OS K2} {xMka2 KT VM K1} {xDk2 VSS VSS VSS}
} in
mos n xMkt sky130_fd_pr__nfet_01v8 0.42 4 KT NB VSS

# clamp logic, steering and follower
mos n xMk1 sky130_fd_pr__nfet_01v8 0.42 4 KZ NB VSS
mos n xMpd7 sky130_fd_pr__nfet_01v8 0.42 0.5 KZ ENB VSS
mos n xMk3 sky130_fd_pr__nfet_01v8 0.42 0.5 CLAMP KZ VSS
mos n xMk5 sky130_fd_pr__nfet_01v8 0.42 0.5 CLB CLAMP VSS
mos n xMs1n sky130_fd_pr__nfet_01v8 1 0.5 OS CLB MG
mos n xMs2n sky130_fd_pr__nfet_01v8 1 0.5 VM CLAMP MG
mos n xMf sky130_fd_pr__nfet_01v8_lvt 2 1 VDD OUT OS
mos n xMfs sky130_fd_pr__nfet_01v8 1 4 OS NB VSS
mos n xMMs1 sky130_fd_pr__nfet_01v8 1.17 4 VM NB VSS
mos n xMMs2 sky130_fd_pr__nfet_01v8 1.17 4 VM NB VSS

# op-amp input pair, ABBA between dummies and a tap in the middle
group n sky130_fd_pr__nfet_01v8 1 2 {
    {xDo1 VSS VSS VSS} {xMoa A1 N AT} {xMob A2 VE AT} tap
    {xMob2 AT VE A2} {xMoa2 AT N A1} {xDo2 VSS VSS VSS}
}
mos n xMot sky130_fd_pr__nfet_01v8 2 4 AT NB VSS
mos n xMo3 sky130_fd_pr__nfet_01v8 2 4 OUT NB VSS

# bias and enable
mos n xMEs sky130_fd_pr__nfet_01v8 0.6 4 VE NB VSS
mos n xMnb sky130_fd_pr__nfet_01v8 1 4 NB NB VSS
mos n xMpd2 sky130_fd_pr__nfet_01v8 0.42 0.5 NB ENB VSS
mos n xMi1 sky130_fd_pr__nfet_01v8 0.42 0.5 EN ENB VSS
tap n

# pmos row: comparator mirror, ABBA between dummies
group p sky130_fd_pr__pfet_01v8_lvt 0.5 4 {
    {xDm1 VDD VDD VDD} {xMkc K1 K1 VDD} {xMkd K2 K1 VDD} tap
    {xMkd2 VDD K1 K2} {xMkc2 VDD K1 K1} {xDm2 VDD VDD VDD}
} in

# clamp logic and steering switches
mos p xMpd5 sky130_fd_pr__pfet_01v8 0.42 0.5 K2 EN VDD
# the comparator's second stage in the mirror's own units, so that their ratio holds
mos p xMk2 sky130_fd_pr__pfet_01v8_lvt 0.5 4 KZ K2 VDD in
mos p xMk2b sky130_fd_pr__pfet_01v8_lvt 0.5 4 VDD K2 KZ in
mos p xMk4 sky130_fd_pr__pfet_01v8 0.42 0.5 CLAMP KZ VDD
mos p xMk6 sky130_fd_pr__pfet_01v8 0.42 0.5 CLB CLAMP VDD
mos p xMs1 sky130_fd_pr__pfet_01v8 1 0.5 MG CLAMP OS
mos p xMs2 sky130_fd_pr__pfet_01v8 1 0.5 MG CLB VM
mos p xMpd6 sky130_fd_pr__pfet_01v8 0.42 0.5 MG EN VDD

# op-amp mirror, likewise
group p sky130_fd_pr__pfet_01v8_lvt 0.5 4 {
    {xDc1 VDD VDD VDD} {xMoc A1 A1 VDD} {xMod A2 A1 VDD} tap
    {xMod2 VDD A1 A2} {xMoc2 VDD A1 A1} {xDc2 VDD VDD VDD}
}
mos p xMo2 sky130_fd_pr__pfet_01v8_lvt 4 1 OUT A2 VDD
mos p xMpd4 sky130_fd_pr__pfet_01v8 0.42 0.5 A2 EN VDD

# log device beside the I_E reference, level shift, bias
tap p
mos p xML sky130_fd_pr__pfet_01v8_lvt 2 4 IENV GL VDD
mos p xME sky130_fd_pr__pfet_01v8_lvt 2 4 VE VE VDD
tap p
mos p xMh sky130_fd_pr__pfet_01v8_lvt 2 1 VSS IENV GL
mos p xMhs sky130_fd_pr__pfet_01v8_lvt 2 4 GL IB VDD
mos p xMpd3 sky130_fd_pr__pfet_01v8 0.42 0.5 GL EN VDD
mos p xMpd8 sky130_fd_pr__pfet_01v8 0.42 0.5 IENV EN VDD
mos p xMb sky130_fd_pr__pfet_01v8_lvt 2 4 IB IB VDD
mos p xMb2 sky130_fd_pr__pfet_01v8_lvt 2 4 NB IB VDD
mos p xMpd1 sky130_fd_pr__pfet_01v8 0.42 0.5 IB EN VDD
mos p xMi2 sky130_fd_pr__pfet_01v8 0.42 0.5 EN ENB VDD

# exponentiator units with the clamp reference in the middle, taps between them
tap p
foreach {name drain gate} {
    xDx1 VDD VDD xMX1 IGAIN MG xMX2 IGAIN MG xMX3 IGAIN MG xMX4 IGAIN MG xMM VM VM
    xMX5 IGAIN MG xMX6 IGAIN MG xMX7 IGAIN MG xMX8 IGAIN MG xDx2 VDD VDD
} {
    mos p $name sky130_fd_pr__pfet_01v8 5 8 $drain $gate VDD in
}
tap p

# one well under the whole pmos row
rect nwell -0.4 [expr {$rowY(p) - 3.5}] [expr {$cursor(p) - $gap + 0.4}] [expr {$rowY(p) + 3.5}]

# risers go right of both rows, the resistors beyond them
set rightEdge [expr {max($cursor(n), $cursor(p)) + 2.0}]
set resistorCursor [expr {$rightEdge + 12.0}]
snake xR1 8 125 GL N
snake xR2 56 125 N OUT

# capacitors below the low bundle
set capCursor 0.0
mim xCf 7 N OUT
mim xCm 8 A2 OUT

# stubs to the tracks: met2 from the devices, met4 from the capacitors and the pmos
foreach item $terminals {
    lassign $item bundle net x y layer
    set ty $trackY($bundle,$net)
    if {$layer eq "metal2"} {
        rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
        patch via2 $x $ty 0.4 0.4
    } else {
        rect metal4 [expr {$x - 0.24}] $y [expr {$x + 0.24}] $ty
        patch via3 $x $ty 0.4 0.4
    }
    lappend reach($bundle,$net) $x
}

# nets on more than one bundle meet on met4 risers, on the side nearer their terminals;
# the comparator's output KZ takes the innermost one, beside CLB, which moves with it
set riser(left) -2.0
set riser(right) $rightEdge
set step(left) -1.5
set step(right) 1.5
set first {KZ CLB CLAMP}
set others [lsort -unique [concat $tracks(low) $tracks(middle) $tracks(high)]]
foreach net [concat $first [lsearch -all -inline -not -regexp $others "^([join $first |])\$"]] {
    set found {}
    set xs {}
    foreach bundle {low middle high} {
        if {[info exists reach($bundle,$net)]} {
            lappend found $trackY($bundle,$net)
            lappend xs {*}$reach($bundle,$net)
        }
    }
    if {[llength $found] < 2} {
        continue
    }
    set side [expr {[tcl::mathfunc::min {*}$xs] < $rightEdge - [tcl::mathfunc::max {*}$xs] ? "left" : "right"}]
    set x $riser($side)
    foreach bundle {low middle high} {
        if {[info exists reach($bundle,$net)]} {
            lappend reach($bundle,$net) $x
        }
    }
    rect metal4 [expr {$x - 0.3}] [tcl::mathfunc::min {*}$found] [expr {$x + 0.3}] [tcl::mathfunc::max {*}$found]
    foreach ty $found {
        patch via3 $x $ty 0.4 0.4
    }
    set riser($side) [expr {$x + $step($side)}]
}
if {$riser(right) > $rightEdge + 10.0} {
    error "the right risers reach the resistors"
}

# tracks
foreach name [array names trackY] {
    if {![info exists reach($name)]} {
        continue
    }
    set xs $reach($name)
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$trackY($name) - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$trackY($name) + 0.2}]
}

# ports on their tracks, and the exponentiator gate for the bench's probe
set index 1
foreach {bundle net} {middle VDD middle VSS middle IENV middle IGAIN middle CLAMP middle IB low ENB middle MG} {
    set x [expr {[tcl::mathfunc::min {*}$reach($bundle,$net)] - 0.3}]
    set y $trackY($bundle,$net)
    box [format %.3fum $x] [format %.3fum [expr {$y - 0.2}]] [format %.3fum [expr {$x + 0.4}]] [format %.3fum [expr {$y + 0.2}]]
    label $net c metal3
    if {$net ne "MG"} {
        port make $index
        incr index
    }
}

select top cell
file mkdir build/layout
gds write build/layout/argil_ctrl.gds
quit -noprompt
