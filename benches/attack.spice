attack: 6 dB steps at the preamp input, 1 to 2 mV and 20 to 40 mV

.param vdd=1.8
.param a1=1m
.param a2=2m
.param phase=0
.include spice/argil_rx.spice

vdd VDD 0 {vdd}
ven ens 0 pulse(0 {vdd} 0 1u 1u 1 2)
ren ens EN 1k

* source through the coil's resistance at resonance, step at 1.5 ms plus a fraction of a carrier period
vstep stp 0 pwl(0 0 {1.5m + phase} 0 {1.5001m + phase} 1 2.5m 1)
bsrc src INN v = (a1 + (a2 - a1) * v(stp)) * sin(2 * 3.14159265 * 100k * time)
rsrc src INP 15.9k

xdut VDD 0 EN INP INN SLICE argil_rx

.save v(inp) v(inn) v(xdut.vop) v(xdut.von) v(xdut.xctrl.mg) v(xdut.xctrl.vm) v(xdut.clamp)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* phase of the step within the carrier period, in us
foreach phase 0 2.5 5 7.5
  alterparam a1=1m
  alterparam a2=2m
  alterparam phase={$phase}u
  reset
  tran 0.2u 2.5m 0 0.2u
  let vin = v(inp) - v(inn)
  let vout = v(xdut.vop) - v(xdut.von)
  let knee = v(xdut.xctrl.mg) - v(xdut.xctrl.vm)
  wrdata attack_lo_{$phase}.dat vin vout v(xdut.xctrl.mg) knee v(xdut.clamp)
  alterparam a1=20m
  alterparam a2=40m
  reset
  tran 0.2u 2.5m 0 0.2u
  let vin = v(inp) - v(inn)
  let vout = v(xdut.vop) - v(xdut.von)
  let knee = v(xdut.xctrl.mg) - v(xdut.xctrl.vm)
  wrdata attack_hi_{$phase}.dat vin vout v(xdut.xctrl.mg) knee v(xdut.clamp)
end
.endc
.end
