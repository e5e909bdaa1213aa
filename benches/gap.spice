gap: steady carrier, a two-chip gap, and the gain rise it leaves

.param amp=1m
.param vdd=1.8
.include spice/argil_rx.spice

vdd VDD 0 {vdd}
ven ens 0 pulse(0 {vdd} 0 1u 1u 1 2)
ren ens EN 1k

* carrier from enable, off for 250 us from 1.5 ms, with 1 us edges
vkey key 0 pwl(0 1 1.5m 1 1.501m 0 1.75m 0 1.751m 1 2m 1)
bemf emf INN v = amp / 10 * sin(2 * 3.14159265 * 100k * time) * v(key)
rcoil emf coil 159
lcoil coil INP 2.533m
ccoil INP INN 1n

xdut VDD 0 EN INP INN SLICE argil_rx

.save v(inp) v(inn) v(xdut.vop) v(xdut.von)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2u 1.8m 0 0.2u
let vin = v(inp) - v(inn)
let vout = v(xdut.vop) - v(xdut.von)
wrdata gap.dat vin vout
.endc
.end
