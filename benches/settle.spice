settle: enable into alternating chips at 1 mV, from a cold start and into a carrier already running

.param amp=1m
.param vdd=1.8
.param long=0
.param first=0
.param ten=0
.param edge=1u
.include spice/argil_rx.spice
.include tests/cases/settle_alternating.inc
.include tests/cases/settle_long_first.inc
.include tests/cases/settle_carrier_first.inc

vdd VDD 0 {vdd}
ven ens 0 pulse(0 {vdd} {ten} {edge} {edge} 1 2)
ren ens EN 1k

* coil, Q = 10: chips from enable, a first on-pulse two chips long, or chips running from
* 200 us before enable
bemf emf INN v = amp / 10 * sin(2 * 3.14159265 * 100k * time) * (long * v(keylong) + first * v(keyfirst) + (1 - long - first) * v(key))
rcoil emf coil 159
lcoil coil INP 2.533m
ccoil INP INN 1n

xdut VDD 0 EN INP INN SLICE argil_rx

* an ideal 22 fF standing for a sky130_fd_sc_hd__buf_1 input (about 2 fF) and 20 fF of wire;
* the cell itself is not instanced
cslice SLICE 0 22f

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

* EN with 1 ns edges at 0, 1/4, 1/2 and 3/4 of a chip after 200 us of carrier
alterparam long=0
alterparam first=1
alterparam edge=1n
set suffix = .dat
foreach quarter 0 1 2 3
  let enable_at = 200u + $quarter * 31.25u
  set enable_at = "$&enable_at"
  alterparam ten = $enable_at
  reset
  tran 0.2u 1.8m 0 0.2u
  let held = @m.xdut.xpk.xmot.msky130_fd_pr__nfet_01v8[id]
  wrdata settle_phase$quarter$suffix held v(slice) v(xdut.clamp) v(xdut.xpk.vc)
end
.endc
.end
