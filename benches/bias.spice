bias: reference start-up from EN rising and from the supply ramp

.param vdd=1.8
.param ramp=0

* supply, flat or ramped from 0 over the first 10 us
vsupply VDD 0 pwl(0 {vdd * (1 - ramp)} 10u {vdd})

* enable through 1 kohm, from the pulse or tied to the supply
vpulse pulse 0 pulse(0 {vdd} 20u 1u 1u 1 2)
bsource ens 0 v = ramp * v(VDD) + (1 - ramp) * v(pulse)
ren ens EN 1k

xbias VDD 0 EN ENB VCMI IB_PRE IB_VGA IB_RECT IB_PK IB_CTRL IB_SL argil_bias

* preamp on IB_PRE, inputs at the common mode
xpre VDD 0 VCMI VCMI PP PN IB_PRE ENB argil_preamp

* block diodes on the other outputs
vvga vga_load IB_VGA 0
xvga vga_load vga_load VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xrect IB_RECT IB_RECT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xpk IB_PK IB_PK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xctrl IB_CTRL IB_CTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xsl IB_SL IB_SL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

.save v(VDD) v(xpre.t) i(vvga)
.control
set num_threads=1

* enable rising at 20 us with the supply up
tran 10n 200u 0 50n
set enable_run = $curplot
let ib = i(vvga)
meas tran ib_en avg ib from=170u to=200u
meas tran vdd_en avg v(vdd) from=170u to=200u
meas tran tail_en avg v(xpre.t) from=170u to=200u
let outside = abs(ib / ib_en - 1) gt 0.1
let start = vecmax(time * outside) - 20u

* supply ramp with the enable tied high, timed from the ramp start
alterparam ramp=1
reset
tran 10n 200u 0 50n
set ramp_run = $curplot
let ib = i(vvga)
meas tran ib_ramp avg ib from=170u to=200u
let outside = abs(ib / ib_ramp - 1) gt 0.1
let start = vecmax(time * outside)

* figures
setplot new
let ib_en = {$enable_run}.ib_en
let ib_ramp = {$ramp_run}.ib_ramp
let start_en_us = 1e6 * max({$enable_run}.start, 0)
let start_ramp_us = 1e6 * {$ramp_run}.start
let start_us = max(start_en_us, start_ramp_us)
* a reference stuck near zero, or settled elsewhere after the ramp, reads as never started
if ib_en lt 25e-9 or ib_ramp lt 25e-9 or abs(ib_ramp / ib_en - 1) gt 0.1
  let start_us = 1000
end
let ib_na = 1e9 * ib_en
let tail_vsd = {$enable_run}.vdd_en - {$enable_run}.tail_en
print start_us start_en_us start_ramp_us ib_na tail_vsd
.endc
.end
