ctrl: gain controller driven by the detector's output device and loaded by a copy of the VGA's gain mirror

.param vdd=1.8

vdd VDD 0 {vdd}
ven ens 0 pwl(0 0 10u 0 11u {vdd} 2m {vdd} 2.001m 0)
ren ens EN 1k
xbias VDD 0 EN ENB VCMI IB_PRE IB_VGA IB_RECT IB_PK IB_CTRL IB_SL argil_bias

* the detector's output device (W 4, L 4) mirrored from a programmed current: a slow
* exponential sweep from 5 nA to 800 nA, then a 45 nA to 48.6 nA step for the controller's own response
bref VDD hold i = time < 100u ? 5n : (time < 1.7m ? 5n * exp((time - 100u) / 315u) : (time < 1.9m ? 45n : 48.6n))
xmd hold hold 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoe env hold 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
venv IENV env 0

* the VGA's gain mirror: diode and its output device into the tail node
vgain IGAIN gain 0
xmg gain gain 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt tail gain 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vtail tail 0 0.3

xdut VDD 0 IENV IGAIN CLAMP IB_CTRL ENB argil_ctrl

.save i(venv) i(vgain) v(xdut.mg) v(clamp)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5u 3m 0 0.5u
wrdata ctrl.dat i(venv) i(vgain) v(xdut.mg) v(clamp)
.endc
.end
