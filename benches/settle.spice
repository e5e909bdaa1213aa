settle: cold enable into alternating chips at 1 mV, and a first on-pulse two chips long

.param amp=1m
.param vdd=1.8
.param long=0
.include spice/argil_rx.spice
.include tests/cases/settle_alternating.inc
.include tests/cases/settle_long_first.inc

vdd VDD 0 {vdd}
ven ens 0 pulse(0 {vdd} 0 1u 1u 1 2)
ren ens EN 1k

* coil, Q = 10
bemf emf INN v = amp / 10 * sin(2 * 3.14159265 * 100k * time) * (long * v(keylong) + (1 - long) * v(key))
rcoil emf coil 159
lcoil coil INP 2.533m
ccoil INP INN 1n

xdut VDD 0 EN INP INN SLICE argil_rx

.save @m.xdut.xpk.xmot.msky130_fd_pr__nfet_01v8[id] v(slice) v(inp) v(inn) v(xdut.clamp) v(xdut.xpk.vc) v(xdut.ipk) v(xdut.xvga.g1p) v(xdut.xvga.g1n)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2u 1.5m 0 0.2u
let vin = v(inp) - v(inn)
meas tran in_peak max vin from=1.3m to=1.37m
let held = @m.xdut.xpk.xmot.msky130_fd_pr__nfet_01v8[id]
wrdata settle_alternating.dat held v(slice) v(xdut.clamp) v(xdut.xpk.vc) v(xdut.ipk) v(xdut.xvga.g1p) v(xdut.xvga.g1n)
alterparam long=1
reset
tran 0.2u 1.5m 0 0.2u
let held = @m.xdut.xpk.xmot.msky130_fd_pr__nfet_01v8[id]
wrdata settle_long_first.dat held v(slice) v(xdut.clamp) v(xdut.xpk.vc) v(xdut.ipk) v(xdut.xvga.g1p) v(xdut.xvga.g1n)
.endc
.end
