active: supply current of the enabled receiver, listening and receiving keyed chips

.param amp=0
.param vdd=1.8
.include tests/cases/settle_alternating.inc

* supply, enable through its source resistance
vdd VDD 0 {vdd}
ven ens 0 pulse(0 {vdd} 0 1u 1u 1 2)
ren ens EN 1k

* coil, Q = 10, keyed with alternating chips
bemf emf INN v = amp / 10 * sin(2 * 3.14159265 * 100k * time) * v(key)
rcoil emf coil 159
lcoil coil INP 2.533m
ccoil INP INN 1n

* the receiver as joined in argil_rx, each block on its own 0 V supply source to read its share
vsbias VDD VBIAS 0
vspre VDD VPRE 0
vsvga VDD VVGA 0
vsrect VDD VRECT 0
vspk VDD VPK 0
vsctrl VDD VCTRL 0
vssl VDD VSL 0
xbias VBIAS 0 EN ENB INN IB_PRE IB_VGA IB_RECT IB_PK IB_CTRL IB_SL argil_bias
xpre VPRE 0 INP INN PP PN IB_PRE ENB argil_preamp
xvga VVGA 0 PP PN VOP VON IGAIN IB_VGA ENB argil_vga
xrect VRECT 0 VOP VON IPK ISL IB_RECT ENB PRE argil_rect
xpk VPK 0 IPK IENV ITH IB_PK CLAMP ENB PRE argil_peakdet
xctrl VCTRL 0 IENV IGAIN CLAMP IB_CTRL ENB argil_ctrl
xsl VSL 0 ISL ITH SLICE IB_SL ENB argil_slicer

.save i(vdd) i(vsbias) i(vspre) i(vsvga) i(vsrect) i(vspk) i(vsctrl) i(vssl) v(INP) v(INN)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2u 500u 0 0.2u
let vin = v(inp) - v(inn)
meas tran in_peak max vin from=340u to=375u
let idd = -i(vdd)
let bias = i(vsbias)
let preamp = i(vspre)
let vga = i(vsvga)
let rect = i(vsrect)
let peakdet = i(vspk)
let ctrl = i(vsctrl)
let slicer = i(vssl)
wrdata active.dat idd bias preamp vga rect peakdet ctrl slicer
.endc
.end
