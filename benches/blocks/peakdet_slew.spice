peakdet_slew: peak detector charging after a 26 dB step of rectified 100 kHz current

.param vdd=1.8
.param c0=20n c1=400n tstep=1m clamp_end=0.3m

vdd VDD 0 {vdd}
ven ens 0 pwl(0 0 10u 0 11u {vdd})
ren ens EN 1k
xbias VDD 0 EN ENB VCMI IB_PRE IB_VGA IB_RECT IB_PK IB_CTRL IB_SL argil_bias

* clamp released well before the step, so the attack is not boosted
vclamp clamps 0 pwl(0 {vdd} {clamp_end} {vdd} {clamp_end + 1u} 0)
rclamp clamps CLAMP 1k

* full-wave rectified carrier through a PMOS mirror like the rectifier's output
bsrc g 0 i = (time < tstep ? c0 : c1) * abs(sin(2 * 3.14159265 * 100k * time))
xmg g g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo in g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vin in IIN 0

* loads: the controller's log device on IENV, the slicer's resistor node on ITH
xml env env VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
venv env IENV 0
vth ITH 0 0.5

xdut VDD 0 IIN IENV ITH IB_PK CLAMP ENB PRE argil_peakdet

.save i(vin) i(vth) i(venv)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 1.1m 0 0.1u
wrdata peakdet_slew.dat i(vin) i(vth) i(venv)
.endc
.end
