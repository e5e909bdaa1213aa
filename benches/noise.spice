noise: input-referred noise at maximum gain, coil attached, no carrier

.param vdd=1.8
.include spice/argil_rx.spice

* supply, enable held high
vdd VDD 0 {vdd}
ven ens 0 {vdd}
ren ens EN 1k

* coil, Q = 10, EMF off, with vin in series as the input reference
vemf emf INN 0
rcoil emf coil 159
lcoil coil lead 2.533m
vin lead INP dc 0 ac 1
ccoil INP INN 1n

xdut VDD 0 EN INP INN SLICE argil_rx

* No .save and no KLU here: .save leaves .noise without its vectors, and KLU gives wrong densities.
.control
set num_threads=1
* The detector's timers and pulse train have no unique DC state, so every operating point
* below is found by 1.5 ms of transient from power-up with no carrier, as while listening.
optran 0 0 0 1u 1.5m 0
set wr_singlescale
set wr_vecnames

* operating point
op
let clamp = v(xdut.clamp)
let supply = v(vdd)
wrdata op.dat clamp supply

* gain at the carrier
ac dec 40 10k 1meg
let chain = db(v(xdut.vop) - v(xdut.von))
let vga = db((v(xdut.vop) - v(xdut.von)) / (v(xdut.pp) - v(xdut.pn)))
meas ac gain_db find chain at=100k
meas ac vga_gain_db find vga at=100k
let preamp_in = mag((v(xdut.vop) - v(xdut.von)) / (v(inp) - v(inn)))
wrdata carrier_gain.dat preamp_in

* densities, with every generator kept
noise v(xdut.vop, xdut.von) vin dec 40 10k 1meg 1
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
wrdata generators.dat all
.endc
.end
