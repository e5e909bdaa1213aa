wake: cold enable, coil, wake frame, correlator in d_cosim

.param amp=1m
.param vdd=1.8
.include spice/argil_rx.spice
.include tests/cases/wake_frame.inc

* supply, enable through its source resistance
vdd VDD 0 {vdd}
ven ens 0 pulse(0 {vdd} 0 1u 1u 1 2)
ren ens EN 1k

* coil, Q = 10: EMF in series with R and L, C across the terminals
bemf emf INN v = amp / 10 * sin(2 * 3.14159265 * 100k * time) * v(key)
rcoil emf coil 159
lcoil coil INP 2.533m
ccoil INP INN 1n

xdut VDD 0 EN INP INN SLICE argil_rx

* correlator, 32.768 kHz clock through 1 kohm, pattern A5C3 tied at the pins
vclk cks 0 pulse(0 {vdd} 0 20n 20n 15.23879u 30.51758u)
rclk cks CLK 1k
.model corr_in adc_bridge in_low=0.9 in_high=0.9
.model corr_out dac_bridge out_low=0 out_high=1.8 t_rise=20n t_fall=20n
.model corr_dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/argil_corr_cosim.vvp"]
acorr_in [VDD 0 VDD 0 0 VDD 0 VDD VDD VDD 0 0 0 0 VDD VDD SLICE EN EN CLK]
+ [p15 p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 dslice den drst dclk] corr_in
acorr [p15 p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 dslice den drst dclk] [dirq] corr_dut
acorr_out [dirq] [IRQ] corr_out

.save v(SLICE) v(IRQ) v(INP) v(INN) v(xdut.xpk.vc) v(xdut.clamp)
+ v(xdut.isl) v(xdut.xsl.th) v(xdut.xsl.vr)
.control
set num_threads=1
tran 0.2u 6.6m 0 0.2u
let vin = v(inp) - v(inn)
meas tran in_peak max vin from=5.6m to=5.645m
set wr_singlescale
set wr_vecnames
let signal = v(xdut.isl) - v(xdut.xsl.vr)
let threshold = v(xdut.xsl.th) - v(xdut.xsl.vr)
wrdata wake.dat v(slice) v(irq) v(xdut.clamp) signal threshold
.endc
.end
