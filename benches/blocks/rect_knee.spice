knee: carrier level rising slowly through the knee from a cold enable, clamp state read

.param vdd=1.8
.include spice/argil_rx.spice

vdd VDD 0 {vdd}
ven ens 0 pulse(0 {vdd} 0 1u 1u 1 2)
ren ens EN 1k

* level in volts at the preamp input: 0.1 mV until 300 us, then up 1.2 dB every 100 us to 1.5 mV
blvl lvl 0 v = time < 300u ? 0.1m : min(1.5m, 0.1m * exp(0.1382 * (time - 300u) / 100u))

* coil, Q = 10
bemf emf INN v = v(lvl) / 10 * sin(2 * 3.14159265 * 100k * time)
rcoil emf coil 159
lcoil coil INP 2.533m
ccoil INP INN 1n

xdut VDD 0 EN INP INN SLICE argil_rx

.save v(inp) v(inn) v(xdut.vop) v(xdut.von) v(xdut.clamp)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2u 2.4m 0 0.2u
let vin = v(inp) - v(inn)
let vout = v(xdut.vop) - v(xdut.von)
let clamp = v(xdut.clamp)
wrdata knee.dat vin vout clamp
.endc
.end
