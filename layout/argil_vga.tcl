load argil_vga -silent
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

# rows: n below the middle tracks, p above them
set rowY(n) 0.0
set gap 1.6

# mos: name model w l drain gate source; S/D go to the middle bundle, gates away from it unless up
proc mos {row name model w l drain gate source {side away}} {
    global cursor rowY gap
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
            patch via2 $x $cy 0.4 0.4
            patch metal3 $x $cy 0.4 0.6
            patch via3 $x $cy 0.4 0.4
            terminal middle $net $x $cy metal4
        }
    }
    if {$row eq "n" && $side eq "up"} {
        set yg [expr {$cy + $w / 2.0 + 0.275}]
        set bundle middle
    } elseif {$row eq "n"} {
        set yg [expr {$cy - $w / 2.0 - 0.275}]
        set bundle low
    } else {
        set yg [expr {$cy + $w / 2.0 + 0.32}]
        set bundle high
    }
    patch via1 $cx $yg 0.26 0.32
    terminal $bundle $gate $cx $yg
    set cursor($row) [expr {$x1 + $gap}]
}

# substrate or well tap tied through the middle bundle
proc tap {row} {
    global cursor rowY gap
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
    set cursor($row) [expr {$x + 0.4 + $gap}]
}

# snake of n segments of length l, both ends at the bottom, tied to the low bundle
proc snake {name segments length first second} {
    global cursor rowY gap
    set bottom [expr {$rowY(n) - 10.5}]
    lassign [place sky130_fd_pr__res_high_po_0p35 $name $cursor(n) $bottom \
        l $length nx $segments snake 1 guard 0] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set half [expr {($segments - 1) * 0.83 / 2.0}]
    foreach net [list $first $second] x [list [expr {$cx - $half}] [expr {$cx + $half}]] {
        pad $x [expr {$y0 + 0.6}]
        terminal low $net $x [expr {$y0 + 0.6}]
    }
    set cursor(n) [expr {$x1 + 3.0}]
}

# li end of a resistor up to a met2 stub
proc pad {x y} {
    patch mcon $x $y 0.29 0.29
    patch metal1 $x $y 0.35 0.35
    patch via1 $x $y 0.26 0.32
}

# mim: top plate and bottom plate to the bundle on the side given
proc mim {name w bundle top bottom} {
    global capCursor capY
    set x $capCursor($bundle)
    set y $capY($bundle)
    if {$bundle eq "low"} {
        set y [expr {$y - $w - 0.4}]
    }
    lassign [place sky130_fd_pr__cap_mim_m3_1 $name $x $y w $w l $w] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    terminal $bundle $top [expr {$cx - 1.5}] $cy metal4
    terminal $bundle $bottom [expr {$cx + $w / 2.0 + 0.67}] $cy metal4
    set capCursor($bundle) [expr {$x1 + 3.0}]
}

# nets of each bundle, in track order from the rows outwards
set tracks(low) {ENB NB IGAIN G1N G1P VB VK S2A S2B SG VSS SERVO D4C D2S D2T VDD BOOST}
set tracks(middle) {OUTP OUTN VSS EN NB VB VK IGAIN SG T1 C1A C1B S2A S2B D2 VDD IB SB SK T3 T4 T5 D4A D4B D4C SERVO D2S D2T T6 BOOST}
set tracks(high) {ENB EN IB VB VK OUTN D2 INP INN G1P G1N VSS D4A D4B SERVO BOOST}

set pitch 1.0
foreach index [lsearch -all $tracks(low) *] {
    set trackY(low,[lindex $tracks(low) $index]) [expr {-12.0 - $index * $pitch}]
}
foreach index [lsearch -all $tracks(middle) *] {
    set trackY(middle,[lindex $tracks(middle) $index]) [expr {12.0 + $index * $pitch}]
}
set rowY(p) [expr {12.0 + [llength $tracks(middle)] * $pitch + 3.0}]
foreach index [lsearch -all $tracks(high) *] {
    set trackY(high,[lindex $tracks(high) $index]) [expr {$rowY(p) + 4.5 + $index * $pitch}]
}
set capY(high) [expr {$rowY(p) + 4.5 + [llength $tracks(high)] * $pitch + 2.0}]
set capY(low) [expr {-12.0 - [llength $tracks(low)] * $pitch - 2.0}]

# nmos row, output side first so that the output tracks stay short
set cursor(n) 0.0
tap n
mos n xM1s sky130_fd_pr__nfet_01v8 2 8 OUTN NB VSS
mos n xM2s1 sky130_fd_pr__nfet_01v8 2 8 OUTP NB VSS
tap n
mos n xM2s2 sky130_fd_pr__nfet_01v8 2 8 OUTP NB VSS
mos n xM2s3 sky130_fd_pr__nfet_01v8 2 8 OUTP NB VSS
tap n
mos n xM1e sky130_fd_pr__nfet_01v8_lvt 4 1 OUTN VK C1A
mos n xM1f sky130_fd_pr__nfet_01v8_lvt 4 1 C1B VK OUTP
tap n

# gm2 pair, ABBA between dummies
mos n xD3 sky130_fd_pr__nfet_01v8 2 1 VSS VSS VSS
mos n xM2a sky130_fd_pr__nfet_01v8 2 1 D2 OUTN S2A up
mos n xM2b sky130_fd_pr__nfet_01v8 2 1 S2B OUTP VDD up
mos n xM2b2 sky130_fd_pr__nfet_01v8 2 1 VDD OUTP S2B up
mos n xM2a2 sky130_fd_pr__nfet_01v8 2 1 S2A OUTN D2 up
mos n xD4 sky130_fd_pr__nfet_01v8 2 1 VSS VSS VSS
tap n

# servo pair on the outputs, ABBA between dummies
mos n xD5 sky130_fd_pr__nfet_01v8 1 1 VSS VSS VSS
mos n xM4a sky130_fd_pr__nfet_01v8 1 1 D4A OUTP T4 up
mos n xM4b sky130_fd_pr__nfet_01v8 1 1 T4 OUTN D4B up
mos n xM4b2 sky130_fd_pr__nfet_01v8 1 1 D4B OUTN T4 up
mos n xM4a2 sky130_fd_pr__nfet_01v8 1 1 T4 OUTP D4A up
mos n xD6 sky130_fd_pr__nfet_01v8 1 1 VSS VSS VSS
tap n

# gm1 pair, ABBA between dummies
mos n xD1 sky130_fd_pr__nfet_01v8 20 2 VSS VSS VSS
mos n xM1a sky130_fd_pr__nfet_01v8 20 2 C1A G1N T1
mos n xM1b sky130_fd_pr__nfet_01v8 20 2 T1 G1P C1B
mos n xM1b2 sky130_fd_pr__nfet_01v8 20 2 C1B G1P T1
mos n xM1a2 sky130_fd_pr__nfet_01v8 20 2 T1 G1N C1A
mos n xD2 sky130_fd_pr__nfet_01v8 20 2 VSS VSS VSS
tap n
mos n xMg sky130_fd_pr__nfet_01v8 8 4 IGAIN IGAIN SG
mos n xMt sky130_fd_pr__nfet_01v8 8 4 T1 IGAIN VSS
tap n

# correction pair into the gm1 drains and its two tails
mos n xM3b sky130_fd_pr__nfet_01v8 4 2 C1A VB T3
mos n xM3a sky130_fd_pr__nfet_01v8 4 2 T3 SERVO C1B
mos n xM3t sky130_fd_pr__nfet_01v8 1 10 T3 IGAIN VSS
tap n
mos n xM3f sky130_fd_pr__nfet_01v8 1 8 T3 NB VSS
tap n
mos n xM2t1 sky130_fd_pr__nfet_01v8 2 8 S2A NB VSS
mos n xM2t1b sky130_fd_pr__nfet_01v8 2 8 S2A NB VSS
tap n
mos n xM2t2 sky130_fd_pr__nfet_01v8 2 8 S2B NB VSS
mos n xM2t2b sky130_fd_pr__nfet_01v8 2 8 S2B NB VSS
tap n
mos n xMnb sky130_fd_pr__nfet_01v8 2 8 NB NB VSS
mos n xMr3 sky130_fd_pr__nfet_01v8 1 8 VB NB VSS
mos n xMr5 sky130_fd_pr__nfet_01v8 1 8 VK NB VSS
tap n

# servo tail and its nmos mirror
mos n xM4t sky130_fd_pr__nfet_01v8 0.42 12 T4 NB T5
tap n
mos n xM4t2 sky130_fd_pr__nfet_01v8 0.42 12 T5 NB VSS
tap n
mos n xM4g sky130_fd_pr__nfet_01v8 1 8 D4C D4C VSS
mos n xM4h sky130_fd_pr__nfet_01v8 1 8 SERVO D4C VSS
tap n

# enable boost of the servo tail and its timer
mos n xM4w sky130_fd_pr__nfet_01v8 1 1 T4 BOOST T6
mos n xM4s sky130_fd_pr__nfet_01v8 0.42 4 T6 NB VSS
mos n xM4k sky130_fd_pr__nfet_01v8 1 8 BOOST NB VSS
tap n
mos n xMi1 sky130_fd_pr__nfet_01v8 0.42 0.5 EN ENB VSS
mos n xMpd2 sky130_fd_pr__nfet_01v8 0.42 0.5 NB ENB VSS
mos n xMpd3b sky130_fd_pr__nfet_01v8 0.42 0.5 VB ENB VSS
mos n xMpd3c sky130_fd_pr__nfet_01v8 0.42 0.5 VK ENB VSS
mos n xMpd4 sky130_fd_pr__nfet_01v8 0.42 0.5 IGAIN ENB VSS
mos n xMpd6 sky130_fd_pr__nfet_01v8 0.42 0.5 SERVO ENB VSS
tap n

# tail degeneration, then the long resistors as snakes
set bottom [expr {$rowY(n) - 2.0}]
lassign [place sky130_fd_pr__res_high_po_0p35 xRg $cursor(n) $bottom l 3 nx 1 guard 0] x0 y0 x1 y1
set cx [expr {($x0 + $x1) / 2.0}]
# a single segment comes with its own metal1 ends
patch via1 $cx [expr {$y0 + 0.6}] 0.26 0.32
terminal low SG $cx [expr {$y0 + 0.6}]
patch via1 $cx [expr {$y1 - 0.6}] 0.26 0.32
terminal middle VSS $cx [expr {$y1 - 0.6}]
set cursor(n) [expr {$x1 + 3.0}]
snake xRb1 16 125 G1P VB
snake xRb2 16 125 G1N VB
snake xRs2 56 125 S2A S2B
snake xR2c 8 125 D2S VDD
snake xR2d 8 125 D2T VDD

# pmos row, output side first
set cursor(p) 0.0
tap p
mos p xMpd3 sky130_fd_pr__pfet_01v8 0.42 0.5 OUTN EN VDD
mos p xM1c sky130_fd_pr__pfet_01v8_lvt 4 10 OUTN OUTN VDD
tap p
mos p xM1d sky130_fd_pr__pfet_01v8_lvt 4 10 VDD OUTN OUTP
mos p xMpd5 sky130_fd_pr__pfet_01v8 0.42 0.5 OUTP EN OUTN
tap p
mos p xM2c sky130_fd_pr__pfet_01v8_lvt 2 4 D2 D2 D2S
mos p xM2d sky130_fd_pr__pfet_01v8_lvt 2 4 D2T D2 OUTP
tap p
mos p xMb sky130_fd_pr__pfet_01v8_lvt 2 4 IB IB VDD
mos p xMb2 sky130_fd_pr__pfet_01v8_lvt 2 4 NB IB VDD
tap p
mos p xMr4 sky130_fd_pr__pfet_01v8 4 1 VB VB SB
mos p xMr6 sky130_fd_pr__pfet_01v8_lvt 0.42 8 VK VK SK
tap p
mos p xMi2 sky130_fd_pr__pfet_01v8 0.42 0.5 EN ENB VDD
mos p xMpd1 sky130_fd_pr__pfet_01v8 0.42 0.5 IB EN VDD
mos p xMs4 sky130_fd_pr__pfet_01v8 1 0.5 SB ENB VDD
mos p xMs6 sky130_fd_pr__pfet_01v8 1 0.5 SK ENB VDD
mos p xMpd7 sky130_fd_pr__pfet_01v8 0.42 0.5 BOOST EN VDD
tap p

# servo mirrors
mos p xM4c sky130_fd_pr__pfet_01v8 2 4 D4A D4A VDD
mos p xM4d sky130_fd_pr__pfet_01v8 2 4 VDD D4A SERVO
tap p
mos p xM4e sky130_fd_pr__pfet_01v8 2 4 D4B D4B VDD
mos p xM4f sky130_fd_pr__pfet_01v8 2 4 VDD D4B D4C
tap p

# one well under the whole pmos row
rect nwell -0.4 [expr {$rowY(p) - 3.2}] [expr {$cursor(p) - $gap + 0.4}] [expr {$rowY(p) + 3.2}]

# capacitors: divider shunts below, coupling and bias above
set capCursor(low) 0.0
mim xCg1 27 low G1P VSS
mim xCg2 27 low G1N VSS
mim xCg2b 27 low G1N VSS
mim xCg1b 27 low G1P VSS
set capCursor(high) 0.0
mim xCc1 22 high INP G1P
mim xCc2 22 high INN G1N
mim xCrb 22 high VB VSS
mim xCrk 22 high VK VSS
mim xCs 30 high SERVO VB
mim xCs2 30 high SERVO VB
mim xCb 18 high BOOST VSS

# stubs to the tracks: met2 from the devices, met4 from the capacitors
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

# nets on more than one bundle meet on met4 risers left of the rows
set riser -2.0
set others [lsort -unique [concat $tracks(low) $tracks(middle) $tracks(high)]]
foreach net [concat {OUTP OUTN} [lsearch -all -inline -not -regexp $others {^OUT[PN]$}]] {
    set found {}
    foreach bundle {low middle high} {
        if {[info exists trackY($bundle,$net)]} {
            lappend found $trackY($bundle,$net)
            lappend reach($bundle,$net) $riser
        }
    }
    if {[llength $found] > 1} {
        rect metal4 [expr {$riser - 0.3}] [tcl::mathfunc::min {*}$found] \
            [expr {$riser + 0.3}] [tcl::mathfunc::max {*}$found]
        foreach ty $found {
            patch via3 $riser $ty 0.4 0.4
        }
        set riser [expr {$riser - 1.5}]
    } else {
        foreach bundle {low middle high} {
            if {[info exists reach($bundle,$net)]} {
                set reach($bundle,$net) [lrange $reach($bundle,$net) 0 end-1]
            }
        }
    }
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

# ports on their tracks
set index 1
foreach {bundle net} {middle VDD middle VSS high INP high INN middle OUTP middle OUTN middle IGAIN middle IB low ENB} {
    set x [expr {[tcl::mathfunc::min {*}$reach($bundle,$net)] - 0.3}]
    set y $trackY($bundle,$net)
    box [format %.3fum $x] [format %.3fum [expr {$y - 0.2}]] [format %.3fum [expr {$x + 0.4}]] [format %.3fum [expr {$y + 0.2}]]
    label $net c metal3
    port make $index
    incr index
}

select top cell
file mkdir build/layout
gds write build/layout/argil_vga.gds
quit -noprompt
