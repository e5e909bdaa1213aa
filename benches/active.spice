active: supply current of the enabled receiver, listening and receiving keyed chips

.param amp=0
.param vdd=1.8
.include spice/argil_rx.spice
.include tests/cases/settle_alternating.inc

* supply, enable through its source resistance
vdd VDD 0 {vdd}
ven ens 0 pulse(0 {vdd} 0 1u 1u 1 2)
ren ens EN 1k

* coil, Q = 10, keyed with alternating chips
bemf emf INN v = amp / 10 * sin(2 * 3.14159265 * 100k * time) * v(key)
rcoil emf coil 159
lcoil coil INP 2.533m
ccoil INP INN 1n

xdut VDD 0 EN INP INN SLICE argil_rx

.save i(vdd) v(INP) v(INN)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2u 500u 0 0.2u
let vin = v(inp) - v(inn)
meas tran in_peak max vin from=340u to=375u
let idd = -i(vdd)
wrdata active.dat idd
.endc
.end
