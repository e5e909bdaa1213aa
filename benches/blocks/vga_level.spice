vga_level: 100 kHz carrier at 1, 20 and 40 mV through the preamp and the VGA at a fixed gain current, loaded by the rectifier

.param vdd=1.8

vdd VDD 0 {vdd}
ven ens 0 {vdd}
ren ens EN 1k

* source through the coil's resistance at resonance, 200 us at each level, INN held at VCMI by the bias
vlvl lvl 0 pwl(0 1m 200u 1m 201u 20m 400u 20m 401u 40m)
bsrc src INN v = v(lvl) * sin(2 * 3.14159265 * 100k * time)
rsrc src INP 15.9k

xbias VDD 0 EN ENB INN IB_PRE IB_VGA IB_RECT IB_PK IB_CTRL IB_SL argil_bias
xpre VDD 0 INP INN PP PN IB_PRE ENB argil_preamp
xvga VDD 0 PP PN OUTP OUTN IGAIN IB_VGA ENB argil_vga
xrect VDD 0 OUTP OUTN IPK ISL IB_RECT ENB 0 argil_rect

* gain current near the loop's at 40 mV, so the output stays in its regulated range
igain VDD IGAIN dc 15n

vpk IPK 0 0.5
vsl ISL 0 0.5
xdpk IB_PK IB_PK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xdctrl IB_CTRL IB_CTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xdsl IB_SL IB_SL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

.save v(inp) v(inn) v(outp) v(outn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 600u 0 0.1u
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata vga_level.dat vin vout
.endc
.end
