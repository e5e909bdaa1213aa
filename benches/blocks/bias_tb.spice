argil_bias block bench
.include build/xschem/argil_bias.spice
.param vdd=1.8
.param ramp=0

* supply and enable
vsupply VDD 0 pwl(0 {vdd*(1-ramp)} 5u {vdd*(1-ramp)} 15u {vdd})
vground VSS 0 0
vpulse pulse 0 pulse(0 {vdd} 20u 1u 1u 119u 1)
bsource source 0 v = ramp*v(VDD) + (1-ramp)*v(pulse)
rpad source EN 1k

* block loads
cenb ENB 0 100f
vpre pre_load IB_PRE 0
vvga vga_load IB_VGA 0
vrect rect_load IB_RECT 0
vpk pk_load IB_PK 0
vctrl ctrl_load IB_CTRL 0
vsl sl_load IB_SL 0
xpre pre_load pre_load VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xvga vga_load vga_load VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xrect rect_load rect_load VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xpk pk_load pk_load VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xctrl ctrl_load ctrl_load VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xsl sl_load sl_load VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

.control
set num_threads=1

* enable rising at 20 us with the supply up, falling at 140 us
tran 10n 200u 0 50n
set enable_run = $curplot
let ib = i(vpre)
let idd = -i(vsupply)
meas tran ib_en avg ib from=120u to=139u
meas tran vcmi_en avg v(VCMI) from=120u to=139u
meas tran idd_en avg idd from=110u to=139u
meas tran pd_before avg idd from=10u to=19u
meas tran pd_after avg idd from=170u to=199u
let outside = (abs(ib/ib_en - 1) gt 0.1) * (time lt 139u)
let start_en = vecmax(time * outside) - 20u
let outside = (abs(v(VCMI)/vcmi_en - 1) gt 0.1) * (time lt 139u)
let vcmi_en_settle = vecmax(time * outside) - 20u
let peak_en = vecmax(ib * (time lt 139u))

* supply ramp from 5 to 15 us with the enable tied high, 90 % at 14 us
alterparam ramp=1
reset
tran 10n 120u 0 50n
set ramp_run = $curplot
let ib = i(vpre)
meas tran ib_ramp avg ib from=100u to=119u
meas tran vcmi_ramp avg v(VCMI) from=100u to=119u
let outside = (abs(ib/ib_ramp - 1) gt 0.1) * (time lt 119u)
let start_ramp = vecmax(time * outside) - 14u
let outside = (abs(v(VCMI)/vcmi_ramp - 1) gt 0.1) * (time lt 119u)
let vcmi_ramp_settle = vecmax(time * outside) - 14u
let peak_ramp = vecmax(ib * (time lt 119u))

* figures
setplot new
let ib_en = {$enable_run}.ib_en
let ib_ramp = {$ramp_run}.ib_ramp
let start_en_us = 1e6 * {$enable_run}.start_en
let start_ramp_us = 1e6 * max({$ramp_run}.start_ramp, 0)
let start_us = max(start_en_us, start_ramp_us)
* a bias stuck near zero current, or settled to another state after the ramp, reads as never started
if ib_en lt 25e-9 or ib_ramp lt 25e-9 or abs(ib_ramp / ib_en - 1) gt 0.1
  let start_us = 1000
end
let vcmi_us = 1e6 * max({$enable_run}.vcmi_en_settle, max({$ramp_run}.vcmi_ramp_settle, 0))
let ib_peak_na = 1e9 * max({$enable_run}.peak_en, {$ramp_run}.peak_ramp)
let ib_na = 1e9 * ib_en
let vcmi = {$enable_run}.vcmi_en
let idd_ua = 1e6 * {$enable_run}.idd_en
let pd_na = 1e9 * max({$enable_run}.pd_before, {$enable_run}.pd_after)
print start_us start_en_us start_ramp_us vcmi_us ib_peak_na ib_na vcmi idd_ua pd_na
.endc
.end
