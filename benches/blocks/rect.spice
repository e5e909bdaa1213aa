rect: rectifier and slicer between the real bias, detector and slicer, driven as from the VGA output

.param vdd=1.8
.param cm=1.0

vdd VDD 0 {vdd}
ven ens 0 pulse(0 {vdd} 0 1u 1u 1 2)
ren ens EN 1k

* peak differential level at the VGA output: off, 30 mV, 70 mV, then keyed 70 mV chips
* above the detector's preset level at every corner
vlvl lvl 0 pwl(0 0 150u 0 151u 30m 400u 30m 401u 70m 650u 70m 651u 0 775u 0 776u 70m
+ 900u 70m 901u 0 1025u 0 1026u 70m 1150u 70m)

* VGA output, 1 Mohm and 0.1 pF a side
bsp sp 0 v = cm + v(lvl) / 2 * sin(2 * 3.14159265 * 100k * time)
bsn sn 0 v = cm - v(lvl) / 2 * sin(2 * 3.14159265 * 100k * time)
rsp sp VOP 1meg
rsn sn VON 1meg
cop VOP 0 0.1p
con VON 0 0.1p

xbias VDD 0 EN ENB VCMI IB_PRE IB_VGA IB_RECT IB_PK IB_CTRL IB_SL argil_bias
xrect VDD 0 VOP VON IPK ISL IB_RECT ENB PRE argil_rect
vpk IPK IIN 0
xpk VDD 0 IIN IENV ITH IB_PK CLAMP ENB PRE argil_peakdet
xsl VDD 0 ISL ITH SLICE IB_SL ENB argil_slicer

* second slicer for its comparator offset: a slow ramp of signal current against a
* fixed held-peak current, so the delay of the comparator adds little
iso VDD ISO pwl(0 0 150u 0 550u 25n 950u 0)
riso VDD ISO 1g
ito ITO 0 12n
xso VDD 0 ISO ITO SLO IB_CTRL ENB argil_slicer

* controller input and clamp state
xenv IENV IENV VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vclamp clamps 0 0
rclamp clamps CLAMP 1k
cvcmi VCMI 0 1p

.save v(VOP) v(VON) i(vpk) v(SLICE) v(ISL) v(xsl.th) v(xsl.vr) v(ISO) v(xso.th) v(SLO)
+ @m.xrect.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xrect.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xrect.xmn2.msky130_fd_pr__nfet_01v8[id] @m.xrect.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xrect.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xrect.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xrect.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xrect.xm2.msky130_fd_pr__nfet_01v8[vdsat]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.05u 1150u 0 0.05u
let vin = v(vop) - v(von)
let ipk = i(vpk)
let in1 = abs(@m.xrect.xmn1.msky130_fd_pr__nfet_01v8[id])
let ip1 = abs(@m.xrect.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
let in2 = abs(@m.xrect.xmn2.msky130_fd_pr__nfet_01v8[id])
let ip2 = abs(@m.xrect.xmp2.msky130_fd_pr__pfet_01v8_lvt[id])
let margin1 = @m.xrect.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xrect.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let margin2 = @m.xrect.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xrect.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let sigdiff = v(ISL) - v(xsl.vr)
let tripdiff = v(ISL) - v(xsl.th)
let out = v(slice)
let rampdiff = v(iso) - v(xso.th)
let rampout = v(slo)
wrdata rect.dat vin ipk in1 ip1 in2 ip2 margin1 margin2 sigdiff tripdiff out rampdiff rampout
.endc
.end
