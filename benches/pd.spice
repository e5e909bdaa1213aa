pd: supply current with EN low, never enabled and after reception at 1 mV

.param amp=0
.param vdd=1.8
.param received=0
.include spice/argil_rx.spice

* supply, and EN through its source resistance: low throughout, or high for 400 us of
* reception from time zero and then low
vdd VDD 0 {vdd}
ven ens 0 pwl(0 0 1n {vdd * received} 400u {vdd * received} 400.001u 0)
ren ens EN 1k

* coil, Q = 10: a steady carrier at amp, or 1 mV while EN is high in the reception run
vkey key 0 pwl(0 1 400u 1 400.001u 0)
bemf emf INN v = (1 - received) * amp / 10 * sin(2 * 3.14159265 * 100k * time) + received * 1m / 10 * sin(2 * 3.14159265 * 100k * time) * v(key)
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
let idd_cold_na = 1e9 * idd_mean
set cold = "$&idd_cold_na"

* mean from 1 to 2 ms after EN falls
alterparam received=1
reset
tran 0.2u 2.4m 0 0.2u
let vin = v(inp) - v(inn)
meas tran rx_peak max vin from=300u to=400u
let idd = -i(vdd)
meas tran idd_after avg idd from=1.4m to=2.4m
let idd_after_na = 1e9 * idd_after
let idd_cold_na = $cold
let idd_na = (idd_cold_na gt idd_after_na) * idd_cold_na + (idd_cold_na le idd_after_na) * idd_after_na
print idd_cold_na idd_after_na idd_na
.endc
.end
