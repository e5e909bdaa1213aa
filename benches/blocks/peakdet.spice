peakdet: peak detector fed a rectified 100 kHz current through a PMOS mirror

.param vdd=1.8
.param c0=20n c1=22.45n tstep=2m toff=3m clamp_end=0.3m carrier=1

vdd VDD 0 {vdd}
ven ens 0 pwl(0 0 10u 0 11u {vdd})
ren ens EN 1k
xbias VDD 0 EN ENB VCMI IB_PRE IB_VGA IB_RECT IB_PK IB_CTRL IB_SL argil_bias

* clamp state as the controller would give it, with real edges
vclamp clamps 0 pwl(0 {vdd} {clamp_end} {vdd} {clamp_end + 1u} 0)
rclamp clamps CLAMP 1k

* full-wave rectified carrier, crest c0 then c1 from tstep, off from toff, or a steady
* current with carrier=0, delivered by a PMOS mirror like the rectifier's output
bsrc g 0 i = (time < toff ? (time < tstep ? c0 : c1) : 0) * (carrier * abs(sin(2 * 3.14159265 * 100k * time)) + 1 - carrier)
xmg g g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo in g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vin in IIN 0

* loads: the controller's log device on IENV, the slicer's resistor node on ITH
xml env env VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
venv env IENV 0
vth ITH 0 0.5

xdut VDD 0 IIN IENV ITH IB_PK CLAMP ENB PRE argil_peakdet

.save i(vin) i(vth) v(xdut.vc) v(clamp) v(pre)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vin) i(vth) v(xdut.vc) @m.xdut.xmrs.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmp3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmr3.msky130_fd_pr__nfet_01v8[id]
tran 0.1u 4.5m 0 0.1u
wrdata peakdet_normal.dat i(vin) i(vth) v(xdut.vc)
let leak_attack = abs(@m.xdut.xmrs.msky130_fd_pr__pfet_01v8[id])
let leak_preset = abs(@m.xdut.xmp3.msky130_fd_pr__nfet_01v8[id])
let release = abs(@m.xdut.xmr3.msky130_fd_pr__nfet_01v8[id])
wrdata peakdet_leak.dat leak_attack leak_preset release

* same 1 dB step twice as high
alterparam c0=40n
alterparam c1=44.9n
alterparam toff=3.5m
reset
save i(vin) i(vth)
tran 0.1u 3m 0 0.1u
wrdata peakdet_high.dat i(vin) i(vth)

* charge into the hold just after the preset ends, clamp high and then low, steady 12 nA
alterparam c0=12n
alterparam c1=12n
alterparam carrier=0
alterparam clamp_end=1m
reset
save v(pre) i(vin) i(vth) @m.xdut.xmrs.msky130_fd_pr__pfet_01v8[id]
tran 0.1u 150u 0 0.1u
let charge = abs(@m.xdut.xmrs.msky130_fd_pr__pfet_01v8[id])
wrdata peakdet_boost.dat v(pre) charge i(vin) i(vth)
alterparam clamp_end=1n
reset
save v(pre) i(vin) i(vth) @m.xdut.xmrs.msky130_fd_pr__pfet_01v8[id]
tran 0.1u 150u 0 0.1u
let charge = abs(@m.xdut.xmrs.msky130_fd_pr__pfet_01v8[id])
wrdata peakdet_plain.dat v(pre) charge i(vin) i(vth)
.endc
.end
