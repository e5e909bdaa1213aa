vga: 100 kHz gain against the gain current, output pole and node, fed by the preamp and loaded by the rectifier

.param vdd=1.8

vdd VDD 0 {vdd}
vddvga VDDVGA 0 {vdd}
ven ens 0 {vdd}
ren ens EN 1k

* source through the coil's resistance at resonance, INN held at VCMI by the bias
vin src INN dc 0 ac 1
rsrc src INP 15.9k

xbias VDD 0 EN ENB INN IB_PRE IB_VGA IB_RECT IB_PK IB_CTRL IB_SL argil_bias
xpre VDD 0 INP INN PP PN IB_PRE ENB argil_preamp
xvga VDDVGA 0 PP PN OUTP OUTN IGAIN IB_VGA ENB argil_vga
xrect VDD 0 OUTP OUTN IPK ISL IB_RECT ENB 0 argil_rect

* ac probe of the output node
iprobe 0 OUTP dc 0 ac 0

* The offset servo's node can be held to VB for ac: the pole and node figures describe gm2 and the output
* node alone, and the servo's high-pass would otherwise set the low-frequency reference of each.
cservo xvga.servo xvga.vb 1e-18

* the controller's exponentiating transistor sources i_gain, and igfall takes most of it away in the offset step
igain VDD IGAIN dc 1u
igfall IGAIN 0 pwl(0 0 1 0)

* detector and slicer inputs held near their operating level
vpk IPK 0 0.5
vsl ISL 0 0.5

* unused bias outputs
xdpk IB_PK IB_PK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xdctrl IB_CTRL IB_CTRL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xdsl IB_SL IB_SL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 100 kHz gain at 9 gain currents 4.25 dB apart, from I_MAX down by 34 dB
let currents = vector(9)
let scale = vector(3)
let gains = vector(9)
let k = 0
while k < 9
  let current = 1u * 10^(-k * 4.25 / 20)
  alter igain dc = $&current
  ac lin 1 100k 100k
  let currents[k] = 1u * 10^(-k * 4.25 / 20)
  let gains[k] = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
  let k = k + 1
end
setplot const
setscale currents
wrdata law.dat gains

* Gm1 gates to output at I_MAX, for the pole and the tanh scale
alter igain dc = 1u
alter cservo 1
ac dec 40 1k 10meg
let vga = db(v(outp) - v(outn)) - db(v(xvga.g1p) - v(xvga.g1n))
wrdata pole.dat vga
ac lin 1 100k 100k
let scale[0] = mag(v(xvga.g1p) - v(xvga.g1n)) / mag(v(pp) - v(pn))
ac lin 1 10k 10k
let scale[1] = mag(v(outp) - v(outn)) / mag(v(xvga.g1p) - v(xvga.g1n))

* output node at I_MAX with the input at rest
alter @vin[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 10k 10k
let scale[2] = real(1 / v(outp))
let out_g_ns = scale[2] * 1e9
print out_g_ns

* Gm1 over the output conductance is the gain, and a weak-inversion pair has a tanh scale of I / Gm
let tanh_scale_v = 1u / (scale[1] * scale[2]) / scale[0]
print tanh_scale_v
ac lin 1 100k 100k
let out_cap_ff = imag(1 / v(outp)) / (2 * 3.14159265 * 100k) * 1e15
print out_cap_ff

* output offset at I_MAX and at I_MAX less 34 dB, at rest
alter cservo 1e-18
op
let offset_mv = (v(outp) - v(outn)) * 1000
let i_vga_ua = -i(vddvga) * 1e6
print offset_mv i_vga_ua
alter igain dc = 20n
op
let offset_low_mv = (v(outp) - v(outn)) * 1000
print offset_low_mv

* offset step 30 us after the gain current falls from I_MAX to I_MAX less 34 dB in 1 us
alter igain dc = 1u
alter @igfall[pwl] = [ 0 0 50u 0 51u 980n ]
tran 0.2u 90u
let vout = v(outp) - v(outn)
meas tran out_before avg vout from=40u to=50u
meas tran out_after find vout at=81u
let offset_step_mv = (out_after - out_before) * 1000
print offset_step_mv
.endc
.end
