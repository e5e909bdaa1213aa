envelope: steady carrier stepping up through 1, 2.5, 7, 20 and 50 mV from a cold enable

.param vdd=1.8
.include spice/argil_rx.spice

vdd VDD 0 {vdd}
ven ens 0 pulse(0 {vdd} 0 1u 1u 1 2)
ren ens EN 1k

* carrier level in volts, each held 1 ms, 1 us steps
vlvl lvl 0 pwl(0 1m 1m 1m 1.001m 2.5m 2m 2.5m 2.001m 7m 3m 7m 3.001m 20m 4m 20m 4.001m 50m 5.2m 50m)

* coil, Q = 10
bemf emf INN v = v(lvl) / 10 * sin(2 * 3.14159265 * 100k * time)
rcoil emf coil 159
lcoil coil INP 2.533m
ccoil INP INN 1n

xdut VDD 0 EN INP INN SLICE argil_rx

.save v(inp) v(inn) v(xdut.vop) v(xdut.von)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2u 5.2m 0 0.2u
let vin = v(inp) - v(inn)
let vout = v(xdut.vop) - v(xdut.von)
wrdata envelope.dat vin vout
.endc
.end
