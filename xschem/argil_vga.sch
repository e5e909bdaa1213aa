v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -400 240 0 0 {name=p7 lab=IGAIN}
C {iopin.sym} -400 280 0 0 {name=p8 lab=IB}
C {ipin.sym} -400 320 0 0 {name=p9 lab=ENB}
T {local enable} 0 -40 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=Mi1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 80 0 0 {name=l1 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 80 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 50 0 0 {name=l3 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 110 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {minimum inverter} 60 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 80 0 0 {name=Mi2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 80 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 480 80 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 50 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 110 0 0 {name=l8 sig_type=std_logic lab=EN}
T {minimum inverter} 520 120 0 0 0.15 0.15 {}
T {gain current input} 0 1000 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=Mg W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1120 0 0 {name=l79 sig_type=std_logic lab=IGAIN}
C {lab_pin.sym} 20 1120 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1090 0 0 {name=l81 sig_type=std_logic lab=IGAIN}
C {lab_pin.sym} 20 1150 0 0 {name=l82 sig_type=std_logic lab=SG}
T {takes i_gain, 20 nA to 1 uA} 60 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1120 0 0 {name=Mpd4 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1120 0 0 {name=l83 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 480 1120 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1090 0 0 {name=l85 sig_type=std_logic lab=IGAIN}
C {lab_pin.sym} 480 1150 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {power-down} 520 1160 0 0 0.15 0.15 {}
T {power-down of the outputs} 1000 1000 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1120 0 0 {name=Mpd3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1120 0 0 {name=l182 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1020 1120 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1090 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1150 0 0 {name=l185 sig_type=std_logic lab=OUTN}
T {reference to VDD while off} 1060 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1120 0 0 {name=Mpd5 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 1120 0 0 {name=l186 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1480 1120 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 1090 0 0 {name=l188 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1480 1150 0 0 {name=l189 sig_type=std_logic lab=OUTP}
T {output shorted to the reference while off} 1520 1160 0 0 0.15 0.15 {}
T {tail degeneration, standing mirror current} 0 1260 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1840 1380 0 0 {name=Rg L=3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1840 1350 0 0 {name=l317 sig_type=std_logic lab=SG}
C {lab_pin.sym} 1840 1410 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1380 0 0 {name=l319 sig_type=std_logic lab=VSS}
T {3.9 kohm under the diode lifts the tail current by exp(i R / n U_T), which cancels the fall of gm/I toward I_MAX} 1900 1420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=M1s W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1700 0 0 {name=l320 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 1700 0 0 {name=l321 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1670 0 0 {name=l322 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 1730 0 0 {name=l323 sig_type=std_logic lab=VSS}
T {50 nA standing current keeps the mirror pole near 1 MHz at the lowest i_gain} 60 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1700 0 0 {name=M2s1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1700 0 0 {name=l324 sig_type=std_logic lab=NB}
C {lab_pin.sym} 480 1700 0 0 {name=l325 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1670 0 0 {name=l326 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 480 1730 0 0 {name=l327 sig_type=std_logic lab=VSS}
T {returns the standing current} 520 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1700 0 0 {name=M2s2 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1700 0 0 {name=l328 sig_type=std_logic lab=NB}
C {lab_pin.sym} 940 1700 0 0 {name=l329 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1670 0 0 {name=l330 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 940 1730 0 0 {name=l331 sig_type=std_logic lab=VSS}
T {returns the gm2 mirror current} 980 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1700 0 0 {name=M2s3 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 1700 0 0 {name=l332 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1400 1700 0 0 {name=l333 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 1670 0 0 {name=l334 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1400 1730 0 0 {name=l335 sig_type=std_logic lab=VSS}
T {returns the gm2 mirror current} 1440 1740 0 0 0.15 0.15 {}
T {gm1: NMOS pair with lvt cascodes into a PMOS mirror, tail set by the controller} 3000 -150 0 0 0.35 0.35 {}
N 3220 40 3580 40 {lab=VDD}
N 3220 40 3220 70 {lab=VDD}
N 3580 40 3580 70 {lab=VDD}
C {lab_pin.sym} 3220 40 0 0 {name=l500 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 100 0 0 {name=M1c W=4 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 100 2 0 {name=l501 sig_type=std_logic lab=VDD}
N 3180 100 3180 160 {lab=OUTN}
N 3180 160 3220 160 {lab=OUTN}
N 3220 130 3220 160 {lab=OUTN}
N 3220 160 3220 220 {lab=OUTN}
C {lab_pin.sym} 3180 160 0 0 {name=l502 sig_type=std_logic lab=OUTN}
T {mirror diode, its drain is the output reference so both mirror devices see equal drain voltages; W 4 L 10 keeps it in strong inversion at I_MAX and leaves OUTN high enough for a 0.2 V output offset} 2500 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 100 0 1 {name=M1d W=4 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3580 100 0 0 {name=l503 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 100 2 0 {name=l504 sig_type=std_logic lab=OUTN}
N 3580 130 3580 160 {lab=OUTP}
N 3580 160 3580 220 {lab=OUTP}
C {lab_pin.sym} 3580 160 2 0 {name=l505 sig_type=std_logic lab=OUTP}
T {mirror output, matched to M1c} 3660 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 250 0 0 {name=M1e W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 250 0 0 {name=l506 sig_type=std_logic lab=VK}
C {lab_pin.sym} 3220 250 2 0 {name=l507 sig_type=std_logic lab=VSS}
T {lvt cascodes, W 4 L 1: lift the output resistance of gm1 far above 1/gm2, narrow to keep the output node small} 2500 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 250 0 1 {name=M1f W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 250 2 0 {name=l508 sig_type=std_logic lab=VK}
C {lab_pin.sym} 3580 250 0 0 {name=l509 sig_type=std_logic lab=VSS}
N 3220 280 3220 370 {lab=C1A}
N 3100 370 3220 370 {lab=C1A}
N 3580 280 3580 370 {lab=C1B}
N 3580 370 3700 370 {lab=C1B}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=M1a W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 400 0 0 {name=l510 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 3220 400 2 0 {name=l511 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3080 400 0 0 {name=M1a2 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 400 0 0 {name=l512 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 3100 400 2 0 {name=l513 sig_type=std_logic lab=VSS}
T {two W 20 L 2 units a side, interleaved ABBA with M1b; 80 um2 keeps the gate load on the divider small} 2500 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 400 0 1 {name=M1b W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 400 2 0 {name=l514 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 3580 400 0 0 {name=l515 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3720 400 0 1 {name=M1b2 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 400 2 0 {name=l516 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 3700 400 0 0 {name=l517 sig_type=std_logic lab=VSS}
T {matched to M1a} 3780 460 0 0 0.15 0.15 {}
N 3100 430 3220 430 {lab=T1}
N 3220 430 3400 430 {lab=T1}
N 3400 430 3580 430 {lab=T1}
N 3580 430 3700 430 {lab=T1}
N 3400 430 3400 520 {lab=T1}
C {sky130_fd_pr/nfet_01v8.sym} 3380 550 0 0 {name=Mt W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3360 550 0 0 {name=l518 sig_type=std_logic lab=IGAIN}
C {lab_pin.sym} 3400 550 2 0 {name=l519 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3400 580 0 0 {name=l520 sig_type=std_logic lab=VSS}
T {1:1 copy of i_gain, W 8 L 4 so that drain voltage moves the copy little} 3440 600 0 0 0.15 0.15 {}
T {gm2 wired as a resistor: degenerated pair, reference side mirrored onto the output} 3960 -150 0 0 0.35 0.35 {}
N 4120 40 4480 40 {lab=VDD}
N 4120 40 4120 70 {lab=VDD}
N 4480 40 4480 70 {lab=VDD}
C {lab_pin.sym} 4120 40 0 0 {name=l521 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 100 0 0 {name=M2c W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4120 100 2 0 {name=l522 sig_type=std_logic lab=VDD}
N 4080 100 4080 160 {lab=D2}
N 4080 160 4120 160 {lab=D2}
N 4120 130 4120 160 {lab=D2}
N 4120 160 4120 220 {lab=D2}
T {mirror diode of the reference side} 3960 60 2 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 100 0 1 {name=M2d W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4480 100 0 0 {name=l523 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4520 100 2 0 {name=l524 sig_type=std_logic lab=D2}
N 4480 130 4480 160 {lab=OUTP}
C {lab_pin.sym} 4480 160 2 0 {name=l525 sig_type=std_logic lab=OUTP}
T {mirror output onto OUTP} 4560 60 0 0 0.15 0.15 {}
N 4000 220 4120 220 {lab=D2}
C {sky130_fd_pr/nfet_01v8.sym} 4100 250 0 0 {name=M2a W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 250 0 0 {name=l526 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 4120 250 2 0 {name=l527 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3980 250 0 0 {name=M2a2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3960 250 0 0 {name=l528 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 4000 250 2 0 {name=l529 sig_type=std_logic lab=VSS}
T {two W 2 L 1 units a side, ABBA with M2b} 3960 320 2 1 0.15 0.15 {}
N 4000 280 4120 280 {lab=S2A}
N 4120 280 4120 360 {lab=S2A}
N 4120 360 4300 360 {lab=S2A}
N 4120 360 4120 450 {lab=S2A}
N 4480 220 4600 220 {lab=VDD}
C {lab_pin.sym} 4480 220 0 0 {name=l530 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4500 250 0 1 {name=M2b W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 250 2 0 {name=l531 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 4480 250 0 0 {name=l532 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4620 250 0 1 {name=M2b2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4640 250 2 0 {name=l533 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 4600 250 0 0 {name=l534 sig_type=std_logic lab=VSS}
T {input side, drain to VDD so that the resistor body capacitance stays off the output} 4680 260 0 0 0.15 0.15 {}
N 4480 280 4600 280 {lab=S2B}
N 4480 280 4480 300 {lab=S2B}
N 4300 300 4480 300 {lab=S2B}
N 4480 300 4480 450 {lab=S2B}
C {sky130_fd_pr/res_high_po_0p35.sym} 4300 330 0 0 {name=Rs2 L=7000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4280 330 0 0 {name=l535 sig_type=std_logic lab=VSS}
T {7.8 Mohm sets gm2 near 140 nS and the output pole near 150 kHz with the drawn wiring} 4200 390 0 0 0.15 0.15 {}
N 4000 450 4120 450 {lab=S2A}
C {sky130_fd_pr/nfet_01v8.sym} 4100 480 0 0 {name=M2t1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 480 0 0 {name=l536 sig_type=std_logic lab=NB}
C {lab_pin.sym} 4120 480 2 0 {name=l537 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4120 510 0 0 {name=l538 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3980 480 0 0 {name=M2t1b W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3960 480 0 0 {name=l539 sig_type=std_logic lab=NB}
C {lab_pin.sym} 4000 480 2 0 {name=l540 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4000 510 0 0 {name=l541 sig_type=std_logic lab=VSS}
T {100 nA a side from two 50 nA units, which absorbs the offset current of gm1} 3960 560 2 1 0.15 0.15 {}
N 4480 450 4600 450 {lab=S2B}
C {sky130_fd_pr/nfet_01v8.sym} 4500 480 0 1 {name=M2t2 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 480 2 0 {name=l542 sig_type=std_logic lab=NB}
C {lab_pin.sym} 4480 480 0 0 {name=l543 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4480 510 0 0 {name=l544 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4620 480 0 1 {name=M2t2b W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4640 480 2 0 {name=l545 sig_type=std_logic lab=NB}
C {lab_pin.sym} 4600 480 0 0 {name=l546 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4600 510 0 0 {name=l547 sig_type=std_logic lab=VSS}
T {matched to M2t1} 4680 520 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 370 2 0 {name=l548 sig_type=std_logic lab=C1A}
C {lab_pin.sym} 3580 370 0 0 {name=l549 sig_type=std_logic lab=C1B}
C {lab_pin.sym} 3400 430 2 0 {name=l550 sig_type=std_logic lab=T1}
C {lab_pin.sym} 4120 220 2 0 {name=l551 sig_type=std_logic lab=D2}
C {lab_pin.sym} 4120 360 2 0 {name=l552 sig_type=std_logic lab=S2A}
C {lab_pin.sym} 4480 300 0 0 {name=l553 sig_type=std_logic lab=S2B}
T {input coupling, 1:4 capacitive attenuation} 1900 -150 0 0 0.35 0.35 {}
C {lab_pin.sym} 2000 100 0 0 {name=l600 sig_type=std_logic lab=INP}
N 2000 100 2100 100 {lab=INP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 130 0 0 {name=Cc1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF series, with Cg gives 1:4 so gm1 stays linear to 0.27 V at its input} 1900 -60 0 0 0.15 0.15 {}
N 2100 160 2100 190 {lab=G1P}
N 2100 190 2200 190 {lab=G1P}
N 2200 190 2280 190 {lab=G1P}
N 2280 190 2360 190 {lab=G1P}
N 2360 190 2440 190 {lab=G1P}
C {lab_pin.sym} 2440 190 2 0 {name=l601 sig_type=std_logic lab=G1P}
N 2200 190 2200 220 {lab=G1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 250 0 0 {name=Cg1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 280 0 0 {name=l602 sig_type=std_logic lab=VSS}
N 2280 190 2280 220 {lab=G1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 250 0 0 {name=Cg1b model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 2280 280 0 0 {name=l603 sig_type=std_logic lab=VSS}
T {two 27 x 27 units a side (3 pF) make the 1:4 divider with Cc} 2040 300 0 0 0.15 0.15 {}
N 2360 160 2360 190 {lab=G1P}
C {sky130_fd_pr/res_high_po_0p35.sym} 2360 130 0 0 {name=Rb1 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2360 100 0 0 {name=l604 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2340 130 0 0 {name=l605 sig_type=std_logic lab=VSS}
T {2.2 Mohm with 4 pF gives tau 9 us, corner 18 kHz} 2400 80 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 500 0 0 {name=l606 sig_type=std_logic lab=INN}
N 2000 500 2100 500 {lab=INN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 530 0 0 {name=Cc2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {matched to Cc1} 1960 560 0 0 0.15 0.15 {}
N 2100 560 2100 590 {lab=G1N}
N 2100 590 2200 590 {lab=G1N}
N 2200 590 2280 590 {lab=G1N}
N 2280 590 2360 590 {lab=G1N}
N 2360 590 2440 590 {lab=G1N}
C {lab_pin.sym} 2440 590 2 0 {name=l607 sig_type=std_logic lab=G1N}
N 2200 590 2200 620 {lab=G1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 650 0 0 {name=Cg2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 680 0 0 {name=l608 sig_type=std_logic lab=VSS}
N 2280 590 2280 620 {lab=G1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 650 0 0 {name=Cg2b model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 2280 680 0 0 {name=l609 sig_type=std_logic lab=VSS}
T {matched to Cg1, Cg1b} 2040 700 0 0 0.15 0.15 {}
N 2360 560 2360 590 {lab=G1N}
C {sky130_fd_pr/res_high_po_0p35.sym} 2360 530 0 0 {name=Rb2 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2360 500 0 0 {name=l610 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2340 530 0 0 {name=l611 sig_type=std_logic lab=VSS}
T {matched to Rb1} 2400 480 0 0 0.15 0.15 {}
T {bias mirror, input bias and cascode bias} 600 -150 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 100 0 0 {name=Mb W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l700 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 100 2 0 {name=l701 sig_type=std_logic lab=VDD}
N 720 130 720 160 {lab=IB}
N 680 100 680 160 {lab=IB}
N 680 160 720 160 {lab=IB}
N 720 160 860 160 {lab=IB}
N 860 160 960 160 {lab=IB}
C {lab_pin.sym} 680 160 0 0 {name=l702 sig_type=std_logic lab=IB}
T {50 nA reference diode} 560 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 100 0 0 {name=Mpd1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 100 0 0 {name=l703 sig_type=std_logic lab=EN}
C {lab_pin.sym} 860 70 0 0 {name=l704 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 100 2 0 {name=l705 sig_type=std_logic lab=VDD}
N 860 130 860 160 {lab=IB}
T {power-down: mirror gates to VDD} 760 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 100 0 0 {name=Mb2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 960 160 960 100 {lab=IB}
N 960 100 980 100 {lab=IB}
C {lab_pin.sym} 1020 70 0 0 {name=l706 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 100 2 0 {name=l707 sig_type=std_logic lab=VDD}
T {50 nA copy into the NMOS reference} 1060 40 0 0 0.15 0.15 {}
N 1020 130 1020 190 {lab=NB}
N 1020 190 1020 220 {lab=NB}
N 980 190 1020 190 {lab=NB}
N 980 190 980 250 {lab=NB}
N 1020 190 1160 190 {lab=NB}
N 1160 190 1160 220 {lab=NB}
C {lab_pin.sym} 1160 190 2 0 {name=l708 sig_type=std_logic lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=Mnb W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 250 2 0 {name=l709 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 280 0 0 {name=l710 sig_type=std_logic lab=VSS}
T {NMOS reference diode, the W 2 L 8 unit of every NB copy; L 8 keeps copies alike at different drain voltages} 760 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 250 0 0 {name=Mpd2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 250 0 0 {name=l711 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1160 250 2 0 {name=l712 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 280 0 0 {name=l713 sig_type=std_logic lab=VSS}
T {power-down: NMOS gates to VSS} 1100 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=Ms4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 100 0 0 {name=l714 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1320 70 0 0 {name=l715 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 100 2 0 {name=l716 sig_type=std_logic lab=VDD}
N 1320 130 1320 160 {lab=SB}
N 1320 160 1320 190 {lab=SB}
T {cuts the diode while off, so the pull-down draws nothing} 1360 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 220 0 0 {name=Mr4 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 220 2 0 {name=l717 sig_type=std_logic lab=VDD}
N 1280 220 1280 280 {lab=VB}
N 1280 280 1320 280 {lab=VB}
N 1320 250 1320 280 {lab=VB}
N 1320 280 1320 340 {lab=VB}
N 1320 280 1460 280 {lab=VB}
N 1460 280 1560 280 {lab=VB}
N 1460 280 1460 340 {lab=VB}
C {lab_pin.sym} 1280 280 0 0 {name=l718 sig_type=std_logic lab=VB}
T {regular-vt drop puts the gm1 inputs near 0.95 V, 0.71 V at ss 1.62 V 0 C, so the tail keeps 0.16 V there} 1360 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 370 0 0 {name=Mr3 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 370 0 0 {name=l719 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1320 370 2 0 {name=l720 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 400 0 0 {name=l721 sig_type=std_logic lab=VSS}
T {25 nA into the input bias diode} 1180 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 370 0 0 {name=Mpd3b W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l722 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1460 370 2 0 {name=l723 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 400 0 0 {name=l724 sig_type=std_logic lab=VSS}
T {held low while off so the diode charges it fast at enable} 1400 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 310 0 0 {name=Crb model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 340 0 0 {name=l725 sig_type=std_logic lab=VSS}
T {1 pF keeps the bias quiet against the coupling resistors} 1600 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=Ms6 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 500 0 0 {name=l726 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1320 470 0 0 {name=l727 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 500 2 0 {name=l728 sig_type=std_logic lab=VDD}
N 1320 530 1320 560 {lab=SK}
N 1320 560 1320 590 {lab=SK}
T {cuts the diode while off} 1360 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 620 0 0 {name=Mr6 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 620 2 0 {name=l729 sig_type=std_logic lab=VDD}
N 1280 620 1280 680 {lab=VK}
N 1280 680 1320 680 {lab=VK}
N 1320 650 1320 680 {lab=VK}
N 1320 680 1320 740 {lab=VK}
N 1320 680 1460 680 {lab=VK}
N 1460 680 1560 680 {lab=VK}
N 1460 680 1460 740 {lab=VK}
C {lab_pin.sym} 1280 680 0 0 {name=l730 sig_type=std_logic lab=VK}
T {narrow lvt diode puts the cascode gates near 1.2 V, 0.9 V at ss 1.62 V 0 C} 1360 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 770 0 0 {name=Mr5 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 770 0 0 {name=l731 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1320 770 2 0 {name=l732 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 800 0 0 {name=l733 sig_type=std_logic lab=VSS}
T {25 nA into the cascode bias diode} 1180 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 770 0 0 {name=Mpd3c W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l734 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1460 770 2 0 {name=l735 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 800 0 0 {name=l736 sig_type=std_logic lab=VSS}
T {held low while off} 1400 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 710 0 0 {name=Crk model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 740 0 0 {name=l737 sig_type=std_logic lab=VSS}
T {1 pF decoupling} 1600 700 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 160 2 0 {name=l738 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1320 560 2 0 {name=l739 sig_type=std_logic lab=SK}
