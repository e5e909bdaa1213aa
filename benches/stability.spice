stability: small steps into the feedback amplifiers of the VGA, the controller and the detector

.param vdd=1.8

vdd VDD 0 {vdd}
ven ens 0 pwl(0 0 20u 0 21u {vdd})
ren ens EN 1k

* one bias block for each circuit, so the steps cannot couple through shared references
xbias1 VDD 0 EN ENB1 VCMI1 IB_PRE1 IB_VGA1 IB_RECT1 IB_PK1 IB_CTRL1 IB_SL1 argil_bias
xbias2 VDD 0 EN ENB2 VCMI2 IB_PRE2 IB_VGA2 IB_RECT2 IB_PK2 IB_CTRL2 IB_SL2 argil_bias
xbias3 VDD 0 EN ENB3 VCMI3 IB_PRE3 IB_VGA3 IB_RECT3 IB_PK3 IB_CTRL3 IB_SL3 argil_bias

* VGA: gm2 wired as a resistor takes a 0.5 nA step into the output node, at I_MAX and
* at I_MAX less 34 dB, with the preamp ahead and the rectifier behind
xpre VDD 0 VCMI1 VCMI1 PP PN IB_PRE1 ENB1 argil_preamp
xvga VDD 0 PP PN OUTP OUTN IGAIN IB_VGA1 ENB1 argil_vga
xrect VDD 0 OUTP OUTN IPK ISL IB_RECT1 ENB1 PRE1 argil_rect
igain VDD IGAIN pwl(0 1u 1m 1u 1.001m 20n 2m 20n 2.001m 1u 3m 1u 3.001m 20n)
iinject 0 OUTP pwl(0 0 0.5m 0 0.5001m 0.5n 0.8m 0.5n 0.8001m 0 1.5m 0 1.5001m 0.5n 1.8m 0.5n 1.8001m 0)

* The offset servo is held at zero correction during the gm2 steps, which it would otherwise
* integrate away. From 2 ms it runs and takes a 0.1 nA step into its node at both gains.
sservo xvga.servo xvga.vb freeze 0 swfreeze
.model swfreeze sw vt=0.9 vh=0.1 ron=1k roff=1e15
vfreeze freeze 0 pwl(0 1.8 2m 1.8 2.001m 0)
iservo 0 xvga.servo pwl(0 0 2.5m 0 2.5001m 0.1n 3m 0.1n 3.0001m 0 3.5m 0 3.5001m 0.1n)
vpre1 PRE1 0 0
xdpk IPK IPK 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsl ISL 0 0.5

* controller: 8 % steps of IENV just above the knee and 6 dB higher, loaded by the VGA's gain mirror
bref VDD hold i = time < 1m ? (time < 0.5m ? 35n : 37.8n) : (time < 1.5m ? 70n : 75.6n)
xmd hold hold 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoe IENV hold 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctrl VDD 0 IENV GAIN2 CLAMP2 IB_CTRL2 ENB2 argil_ctrl
xmg GAIN2 GAIN2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detector: the preset loop at enable, then a 10 % step of a steady input current
bin VDD g i = time < 0.1m ? 0 : (time < 2m ? 10n : 11n)
xmgi g g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoi IIN g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml ENV ENV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vth ITH 0 0.5
vclamp CLAMP3 0 0
xpk VDD 0 IIN ENV ITH IB_PK3 CLAMP3 ENB3 PRE3 argil_peakdet

* unused bias outputs
xu1 IB_PK1 IB_PK1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2 IB_CTRL1 IB_CTRL1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3 IB_SL1 IB_SL1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save v(outp) v(outn) v(xctrl.mg) v(xpk.vc) v(pre3)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 4m 0 0.1u
let vout = v(outp) - v(outn)
wrdata stability.dat vout v(xctrl.mg) v(xpk.vc) v(pre3)
.endc
.end
