listen: no carrier, seeded white noise in series with the coil, correlator in d_cosim

.param vdd=1.8
.param density=112n
.include spice/argil_rx.spice
.include tests/cases/listen_noise.inc

vdd VDD 0 {vdd}
ven ens 0 pulse(0 {vdd} 0 1u 1u 1 2)
ren ens EN 1k

* unit-variance samples every 1 us joined linearly have a one-sided density of 2 dt sinc^4(f dt),
* 0.936 of its low-frequency value at 100 kHz
bemf emf INN v = v(noise) * density / sqrt(2 * 1u * 0.936)
rcoil emf coil 159
lcoil coil INP 2.533m
ccoil INP INN 1n

xdut VDD 0 EN INP INN SLICE argil_rx

vclk cks 0 pulse(0 {vdd} 0 20n 20n 15.23879u 30.51758u)
rclk cks CLK 1k
.model corr_in adc_bridge in_low=0.9 in_high=0.9
.model corr_out dac_bridge out_low=0 out_high=1.8 t_rise=20n t_fall=20n
.model corr_dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/argil_corr_cosim.vvp"]
acorr_in [VDD 0 VDD 0 0 VDD 0 VDD VDD VDD 0 0 0 0 VDD VDD SLICE EN EN CLK]
+ [p15 p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 dslice den drst dclk] corr_in
acorr [p15 p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 dslice den drst dclk] [dirq] corr_dut
acorr_out [dirq] [IRQ] corr_out

.save v(SLICE) v(IRQ) v(INP) v(INN) v(xdut.clamp)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2u 4m 0 0.2u
let vin = v(inp) - v(inn)
wrdata listen.dat v(slice) v(irq) vin v(xdut.clamp)
.endc
.end
