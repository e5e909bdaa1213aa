pd: supply current of the receiver held in power-down

.param amp=0
.param vdd=1.8
.include spice/argil_rx.spice

* supply, enable held low through its source resistance
vdd VDD 0 {vdd}
ven ens 0 0
ren ens EN 1k

* coil, Q = 10, steady carrier
bemf emf INN v = amp / 10 * sin(2 * 3.14159265 * 100k * time)
rcoil emf coil 159
lcoil coil INP 2.533m
ccoil INP INN 1n

xdut VDD 0 EN INP INN SLICE argil_rx

.save i(vdd) v(INP) v(INN)
.control
set num_threads=1
tran 0.2u 200u 0 0.2u
let vin = v(inp) - v(inn)
meas tran in_peak max vin from=100u to=200u
let idd = -i(vdd)
meas tran idd_mean avg idd from=100u to=200u
let idd_na = 1e9 * idd_mean
print idd_na
.endc
.end
