v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=IIN}
C {iopin.sym} -400 120 0 0 {name=p4 lab=IENV}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ITH}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IB}
C {ipin.sym} -400 240 0 0 {name=p7 lab=CLAMP}
C {ipin.sym} -400 280 0 0 {name=p8 lab=ENB}
C {opin.sym} -400 320 0 0 {name=p9 lab=PRE}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 80 0 0 {name=Mb W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 80 0 0 {name=l9 sig_type=std_logic lab=IB}
C {lab_pin.sym} 940 80 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 50 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 110 0 0 {name=l12 sig_type=std_logic lab=IB}
T {50 nA reference diode} 980 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 80 0 0 {name=Mpd1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 80 0 0 {name=l13 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1400 80 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 50 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 110 0 0 {name=l16 sig_type=std_logic lab=IB}
T {power-down} 1440 120 0 0 0.15 0.15 {}
T {log of the input, held log, copies} 0 280 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Min W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l17 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 20 400 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 370 0 0 {name=l19 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 20 430 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {input log diode, the unit of the held log} 60 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 400 0 0 {name=Ch model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l21 sig_type=std_logic lab=VC}
C {lab_pin.sym} 460 430 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {10 pF hold, keeps the release current at 30 pA against pA leakage} 520 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 400 0 0 {name=Moe W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 400 0 0 {name=l23 sig_type=std_logic lab=VC}
C {lab_pin.sym} 940 400 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 370 0 0 {name=l25 sig_type=std_logic lab=IENV}
C {lab_pin.sym} 940 430 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {two units of the held peak to the controller} 980 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 400 0 0 {name=Mot W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 400 0 0 {name=l27 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1400 400 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 370 0 0 {name=l29 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 1400 430 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {one unit to the slicer threshold} 1440 440 0 0 0.15 0.15 {}
T {proportional attack: the pair's gates sit at the input log and the held log} 0 600 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=Mn1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l301 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 720 0 0 {name=l302 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 690 0 0 {name=l303 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 750 0 0 {name=l304 sig_type=std_logic lab=NI}
T {copy of the 50 nA reference diode} 60 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 720 0 0 {name=Mn2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 720 0 0 {name=l305 sig_type=std_logic lab=NI}
C {lab_pin.sym} 480 720 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 690 0 0 {name=l307 sig_type=std_logic lab=NI}
C {lab_pin.sym} 480 750 0 0 {name=l308 sig_type=std_logic lab=VSS}
T {diode unit, four share 50 nA: I_1 = 12.5 nA} 520 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 720 0 0 {name=Mn3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 720 0 0 {name=l309 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 940 720 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 690 0 0 {name=l311 sig_type=std_logic lab=NI}
C {lab_pin.sym} 940 750 0 0 {name=l312 sig_type=std_logic lab=VSS}
T {power-down} 980 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 720 0 0 {name=Mft1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 720 0 0 {name=l313 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1400 720 0 0 {name=l314 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 690 0 0 {name=l315 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 750 0 0 {name=l316 sig_type=std_logic lab=A}
T {50 nA tail = 4 I_1, room up to i_in = 3 i_env} 1440 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 720 0 0 {name=Mn2b W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 720 0 0 {name=l317 sig_type=std_logic lab=NI}
C {lab_pin.sym} 1860 720 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 690 0 0 {name=l319 sig_type=std_logic lab=NI}
C {lab_pin.sym} 1860 750 0 0 {name=l320 sig_type=std_logic lab=VSS}
T {diode unit} 1900 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 720 0 0 {name=Mn2c W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 720 0 0 {name=l321 sig_type=std_logic lab=NI}
C {lab_pin.sym} 2320 720 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 690 0 0 {name=l323 sig_type=std_logic lab=NI}
C {lab_pin.sym} 2320 750 0 0 {name=l324 sig_type=std_logic lab=VSS}
T {diode unit} 2360 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=Mn2d W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1040 0 0 {name=l325 sig_type=std_logic lab=NI}
C {lab_pin.sym} 20 1040 0 0 {name=l326 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1010 0 0 {name=l327 sig_type=std_logic lab=NI}
C {lab_pin.sym} 20 1070 0 0 {name=l328 sig_type=std_logic lab=VSS}
T {diode unit} 60 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1040 0 0 {name=Mfa W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1040 0 0 {name=l329 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 480 1040 0 0 {name=l330 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1010 0 0 {name=l331 sig_type=std_logic lab=A}
C {lab_pin.sym} 480 1070 0 0 {name=l332 sig_type=std_logic lab=B}
T {held at I_1 by the follower loop, so A follows the input log} 520 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1040 0 0 {name=Mfb W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 1040 0 0 {name=l333 sig_type=std_logic lab=VC}
C {lab_pin.sym} 940 1040 0 0 {name=l334 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 1010 0 0 {name=l335 sig_type=std_logic lab=A}
C {lab_pin.sym} 940 1070 0 0 {name=l336 sig_type=std_logic lab=D}
T {matched to XMfa, carries I_1 i_in / i_env} 980 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1040 0 0 {name=Mfs W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 1040 0 0 {name=l337 sig_type=std_logic lab=NI}
C {lab_pin.sym} 1400 1040 0 0 {name=l338 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 1010 0 0 {name=l339 sig_type=std_logic lab=B}
C {lab_pin.sym} 1400 1070 0 0 {name=l340 sig_type=std_logic lab=VSS}
T {I_1 sink} 1440 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1040 0 0 {name=Mff W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1040 0 0 {name=l341 sig_type=std_logic lab=B}
C {lab_pin.sym} 1860 1040 0 0 {name=l342 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 1010 0 0 {name=l343 sig_type=std_logic lab=A}
C {lab_pin.sym} 1860 1070 0 0 {name=l344 sig_type=std_logic lab=VSS}
T {shunt of the flipped follower, takes the tail current the pair leaves} 1900 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1040 0 0 {name=Mfo W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 1040 0 0 {name=l345 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2320 1040 0 0 {name=l346 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1010 0 0 {name=l347 sig_type=std_logic lab=B}
C {lab_pin.sym} 2320 1070 0 0 {name=l348 sig_type=std_logic lab=VSS}
T {power-down} 2360 1080 0 0 0.15 0.15 {}
T {excess over I_1, rectified and mirrored into the hold} 0 1240 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1360 0 0 {name=Mds W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1360 0 0 {name=l349 sig_type=std_logic lab=NI}
C {lab_pin.sym} 20 1360 0 0 {name=l350 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1330 0 0 {name=l351 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 1390 0 0 {name=l352 sig_type=std_logic lab=VSS}
T {I_1 sink matched to XMfs, so only the excess reaches the diode} 60 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1360 0 0 {name=Mdr W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1360 0 0 {name=l353 sig_type=std_logic lab=D}
C {lab_pin.sym} 480 1360 0 0 {name=l354 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1330 0 0 {name=l355 sig_type=std_logic lab=D}
C {lab_pin.sym} 480 1390 0 0 {name=l356 sig_type=std_logic lab=VSS}
T {small diode, keeps the swing of D quick at nA} 520 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1360 0 0 {name=Mdo W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1360 0 0 {name=l357 sig_type=std_logic lab=D}
C {lab_pin.sym} 940 1360 0 0 {name=l358 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1330 0 0 {name=l359 sig_type=std_logic lab=Q}
C {lab_pin.sym} 940 1390 0 0 {name=l360 sig_type=std_logic lab=VSS}
T {mirror output} 980 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1360 0 0 {name=Mq1 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 1360 0 0 {name=l361 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1400 1360 0 0 {name=l362 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1330 0 0 {name=l363 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1390 0 0 {name=l364 sig_type=std_logic lab=Q}
T {diode unit, four of them: I_A = I_1 / 4} 1440 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1360 0 0 {name=Mq2 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1360 0 0 {name=l365 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1860 1360 0 0 {name=l366 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 1330 0 0 {name=l367 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 1390 0 0 {name=l368 sig_type=std_logic lab=Q}
T {diode unit} 1900 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1360 0 0 {name=Mq3 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 1360 0 0 {name=l369 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2320 1360 0 0 {name=l370 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 1330 0 0 {name=l371 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 1390 0 0 {name=l372 sig_type=std_logic lab=Q}
T {diode unit} 2360 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=Mq4 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1680 0 0 {name=l373 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 1680 0 0 {name=l374 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1650 0 0 {name=l375 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1710 0 0 {name=l376 sig_type=std_logic lab=Q}
T {diode unit} 60 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1680 0 0 {name=Mo1 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1680 0 0 {name=l377 sig_type=std_logic lab=Q}
C {lab_pin.sym} 480 1680 0 0 {name=l378 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1650 0 0 {name=l379 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1710 0 0 {name=l380 sig_type=std_logic lab=S}
T {output unit, tau_a = C n U_T / I_A near 130 us} 520 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1680 0 0 {name=Mo2 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1680 0 0 {name=l381 sig_type=std_logic lab=Q}
C {lab_pin.sym} 940 1680 0 0 {name=l382 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 1650 0 0 {name=l383 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 1710 0 0 {name=l384 sig_type=std_logic lab=SB}
T {boost unit} 980 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1680 0 0 {name=Mo3 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 1680 0 0 {name=l385 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1400 1680 0 0 {name=l386 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1650 0 0 {name=l387 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1710 0 0 {name=l388 sig_type=std_logic lab=SB}
T {boost unit} 1440 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1680 0 0 {name=Mo4 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1680 0 0 {name=l389 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1860 1680 0 0 {name=l390 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 1650 0 0 {name=l391 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 1710 0 0 {name=l392 sig_type=std_logic lab=SB}
T {boost unit} 1900 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1680 0 0 {name=Mo5 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 1680 0 0 {name=l393 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2320 1680 0 0 {name=l394 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 1650 0 0 {name=l395 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 1710 0 0 {name=l396 sig_type=std_logic lab=SB}
T {boost unit} 2360 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=Mo6 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l397 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 2000 0 0 {name=l398 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1970 0 0 {name=l399 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2030 0 0 {name=l400 sig_type=std_logic lab=SB}
T {boost unit} 60 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 2000 0 0 {name=Mo7 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2000 0 0 {name=l401 sig_type=std_logic lab=Q}
C {lab_pin.sym} 480 2000 0 0 {name=l402 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1970 0 0 {name=l403 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 2030 0 0 {name=l404 sig_type=std_logic lab=SB}
T {boost unit} 520 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 2000 0 0 {name=Mo8 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2000 0 0 {name=l405 sig_type=std_logic lab=Q}
C {lab_pin.sym} 940 2000 0 0 {name=l406 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 1970 0 0 {name=l407 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 2030 0 0 {name=l408 sig_type=std_logic lab=SB}
T {seventh boost unit, eight times in all} 980 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2000 0 0 {name=Ma3 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 2000 0 0 {name=l409 sig_type=std_logic lab=CLAMPB}
C {lab_pin.sym} 1400 2000 0 0 {name=l410 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1970 0 0 {name=l411 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1400 2030 0 0 {name=l412 sig_type=std_logic lab=SC}
T {boost only while the gain is clamped} 1440 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2000 0 0 {name=Ma3b W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2000 0 0 {name=l413 sig_type=std_logic lab=KZ}
C {lab_pin.sym} 1860 2000 0 0 {name=l414 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 1970 0 0 {name=l415 sig_type=std_logic lab=SC}
C {lab_pin.sym} 1860 2030 0 0 {name=l416 sig_type=std_logic lab=S}
T {and only below the knee reference} 1900 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2000 0 0 {name=Mrs W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 2000 0 0 {name=l417 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 2320 2000 0 0 {name=l418 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 1970 0 0 {name=l419 sig_type=std_logic lab=S}
C {lab_pin.sym} 2320 2030 0 0 {name=l420 sig_type=std_logic lab=VC}
T {no attack during the start-up hold, long so the switches leak little into the hold} 2360 2040 0 0 0.15 0.15 {}
T {release, about 40 pA} 0 2200 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2320 0 0 {name=Mr1 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 2320 0 0 {name=l119 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 2320 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2290 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2350 0 0 {name=l122 sig_type=std_logic lab=NR}
T {2.6 nA} 60 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 2320 0 0 {name=Mr2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2320 0 0 {name=l123 sig_type=std_logic lab=NR}
C {lab_pin.sym} 480 2320 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 2290 0 0 {name=l125 sig_type=std_logic lab=NR}
C {lab_pin.sym} 480 2350 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {diode unit} 520 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 2320 0 0 {name=Mr3 W=0.42 L=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2320 0 0 {name=l127 sig_type=std_logic lab=NR}
C {lab_pin.sym} 940 2320 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 2290 0 0 {name=l129 sig_type=std_logic lab=VC}
C {lab_pin.sym} 940 2350 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {long sink, 1:260 of the diode current} 980 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2320 0 0 {name=Mpd2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 2320 0 0 {name=l131 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1400 2320 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 2290 0 0 {name=l133 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1400 2350 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {power-down} 1440 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 2320 0 0 {name=Mr2b W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2320 0 0 {name=l421 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1860 2320 0 0 {name=l422 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 2290 0 0 {name=l423 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1860 2350 0 0 {name=l424 sig_type=std_logic lab=VSS}
T {diode unit} 1900 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2320 0 0 {name=Mr2c W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 2320 0 0 {name=l425 sig_type=std_logic lab=NR}
C {lab_pin.sym} 2320 2320 0 0 {name=l426 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 2290 0 0 {name=l427 sig_type=std_logic lab=NR}
C {lab_pin.sym} 2320 2350 0 0 {name=l428 sig_type=std_logic lab=VSS}
T {third unit, sets tau_r near 9 ms} 2360 2360 0 0 0.15 0.15 {}
T {start-up hold at the preset level until the timer runs out} 0 2520 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2640 0 0 {name=Mt1 W=0.42 L=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 2640 0 0 {name=l135 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 2640 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2610 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2670 0 0 {name=l138 sig_type=std_logic lab=TM}
T {4.6 nA into the timer cap} 60 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 2640 0 0 {name=Ct model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 2610 0 0 {name=l139 sig_type=std_logic lab=TM}
C {lab_pin.sym} 460 2670 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {0.29 pF gives about 50 us} 520 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 2640 0 0 {name=Mt2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2640 0 0 {name=l141 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 940 2640 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 2610 0 0 {name=l143 sig_type=std_logic lab=TM}
C {lab_pin.sym} 940 2670 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {timer cleared while off} 980 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2640 0 0 {name=Mt3 W=0.42 L=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 2640 0 0 {name=l145 sig_type=std_logic lab=TM}
C {lab_pin.sym} 1400 2640 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 2610 0 0 {name=l147 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1400 2670 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {long, limits the through current of the slow edge} 1440 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2640 0 0 {name=Mt4 W=0.42 L=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2640 0 0 {name=l149 sig_type=std_logic lab=TM}
C {lab_pin.sym} 1860 2640 0 0 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 2610 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 2670 0 0 {name=l152 sig_type=std_logic lab=PRE}
T {long, limits the through current of the slow edge} 1900 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2640 0 0 {name=Mt5 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 2640 0 0 {name=l153 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 2320 2640 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 2610 0 0 {name=l155 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2320 2670 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {inverter} 2360 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2960 0 0 {name=Mt6 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2960 0 0 {name=l157 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 20 2960 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2930 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2990 0 0 {name=l160 sig_type=std_logic lab=RSTB}
T {inverter} 60 3000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 2960 0 0 {name=Mp1 W=0.42 L=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2960 0 0 {name=l161 sig_type=std_logic lab=IB}
C {lab_pin.sym} 480 2960 0 0 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 2930 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 2990 0 0 {name=l164 sig_type=std_logic lab=GF}
T {4.6 nA preset level, under the knee at every corner: the preset scales with IB, the knee does not} 520 3000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 2960 0 0 {name=Mp2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2960 0 0 {name=l165 sig_type=std_logic lab=VP}
C {lab_pin.sym} 940 2960 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 2930 0 0 {name=l167 sig_type=std_logic lab=GF}
C {lab_pin.sym} 940 2990 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {preset log diode, same unit as the held log} 980 3000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2960 0 0 {name=Mp4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 2960 0 0 {name=l169 sig_type=std_logic lab=GF}
C {lab_pin.sym} 1400 2960 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 2930 0 0 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 2990 0 0 {name=l172 sig_type=std_logic lab=VP}
T {follower makes the preset stiff enough to charge 10 pF in a few us} 1440 3000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 2960 0 0 {name=Mp5 W=0.42 L=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2960 0 0 {name=l173 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1860 2960 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 2930 0 0 {name=l175 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1860 2990 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {pull-down so the preset loop can also lower the hold} 1900 3000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2960 0 0 {name=Mpd3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 2960 0 0 {name=l177 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2320 2960 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 2930 0 0 {name=l179 sig_type=std_logic lab=GF}
C {lab_pin.sym} 2320 2990 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {power-down} 2360 3000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3280 0 0 {name=Mp3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3280 0 0 {name=l181 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 20 3280 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3250 0 0 {name=l183 sig_type=std_logic lab=VC}
C {lab_pin.sym} 20 3310 0 0 {name=l184 sig_type=std_logic lab=VP}
T {hold tied to the preset during the hold, and to VSS while off} 60 3320 0 0 0.15 0.15 {}
T {knee reference for the boost} 0 3480 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3600 0 0 {name=Mk8 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 3600 0 0 {name=l185 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 3600 0 0 {name=l186 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3570 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3630 0 0 {name=l188 sig_type=std_logic lab=VK}
T {copy of the 50 nA reference diode} 60 3640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 3600 0 0 {name=Mk9 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3600 0 0 {name=l189 sig_type=std_logic lab=VK}
C {lab_pin.sym} 480 3600 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 3570 0 0 {name=l191 sig_type=std_logic lab=VK}
C {lab_pin.sym} 480 3630 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {held-log unit, one of six: VK is the held log at 8.3 nA, 0.6 of the knee} 520 3640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 3600 0 0 {name=Mk1 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 3600 0 0 {name=l193 sig_type=std_logic lab=IB}
C {lab_pin.sym} 940 3600 0 0 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 3570 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 3630 0 0 {name=l196 sig_type=std_logic lab=KT}
T {10 nA comparator tail} 980 3640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 3600 0 0 {name=Mk2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 3600 0 0 {name=l197 sig_type=std_logic lab=VK}
C {lab_pin.sym} 1400 3600 0 0 {name=l198 sig_type=std_logic lab=KT}
C {lab_pin.sym} 1400 3570 0 0 {name=l199 sig_type=std_logic lab=KT}
C {lab_pin.sym} 1400 3630 0 0 {name=l200 sig_type=std_logic lab=KD}
T {compares the knee with the held log} 1440 3640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 3600 0 0 {name=Mk3 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 3600 0 0 {name=l201 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1860 3600 0 0 {name=l202 sig_type=std_logic lab=KT}
C {lab_pin.sym} 1860 3570 0 0 {name=l203 sig_type=std_logic lab=KT}
C {lab_pin.sym} 1860 3630 0 0 {name=l204 sig_type=std_logic lab=KO}
T {matched to XMk2} 1900 3640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 3600 0 0 {name=Mk4 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 3600 0 0 {name=l205 sig_type=std_logic lab=KD}
C {lab_pin.sym} 2320 3600 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 3570 0 0 {name=l207 sig_type=std_logic lab=KD}
C {lab_pin.sym} 2320 3630 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {mirror diode} 2360 3640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3920 0 0 {name=Mk5 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3920 0 0 {name=l209 sig_type=std_logic lab=KD}
C {lab_pin.sym} 20 3920 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3890 0 0 {name=l211 sig_type=std_logic lab=KO}
C {lab_pin.sym} 20 3950 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {mirror output} 60 3960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 3920 0 0 {name=Mk6 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3920 0 0 {name=l213 sig_type=std_logic lab=KO}
C {lab_pin.sym} 480 3920 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 3890 0 0 {name=l215 sig_type=std_logic lab=KZ}
C {lab_pin.sym} 480 3950 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {second stage, full swing at low input levels} 520 3960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 3920 0 0 {name=Mk7 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 3920 0 0 {name=l217 sig_type=std_logic lab=IB}
C {lab_pin.sym} 940 3920 0 0 {name=l218 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 3890 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 3950 0 0 {name=l220 sig_type=std_logic lab=KZ}
T {its load} 980 3960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 3920 0 0 {name=Mpd4 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 3920 0 0 {name=l221 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1400 3920 0 0 {name=l222 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 3890 0 0 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 3950 0 0 {name=l224 sig_type=std_logic lab=KZ}
T {boost off while powered down} 1440 3960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 3920 0 0 {name=Mci1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3920 0 0 {name=l111 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1860 3920 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 3890 0 0 {name=l113 sig_type=std_logic lab=CLAMPB}
C {lab_pin.sym} 1860 3950 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {inverter} 1900 3960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 3920 0 0 {name=Mci2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 3920 0 0 {name=l115 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 2320 3920 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 3890 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 3950 0 0 {name=l118 sig_type=std_logic lab=CLAMPB}
T {inverter} 2360 3960 0 0 0.15 0.15 {}
T {estimated wire loads, removed once the block is drawn} 0 4120 0 0 0.35 0.35 {}
C {capa.sym} 0 4240 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 0 4210 0 0 {name=l225 sig_type=std_logic lab=IIN}
C {lab_pin.sym} 0 4270 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {capa.sym} 200 4240 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 200 4210 0 0 {name=l227 sig_type=std_logic lab=IENV}
C {lab_pin.sym} 200 4270 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {capa.sym} 400 4240 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 400 4210 0 0 {name=l229 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 400 4270 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {capa.sym} 600 4240 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 600 4210 0 0 {name=l231 sig_type=std_logic lab=IB}
C {lab_pin.sym} 600 4270 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {capa.sym} 800 4240 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 800 4210 0 0 {name=l233 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 800 4270 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 4240 0 0 {name=Cw6 m=1 value=5f}
C {lab_pin.sym} 1000 4210 0 0 {name=l235 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1000 4270 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {knee reference units} 0 4440 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4560 0 0 {name=Mk9b W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 4560 0 0 {name=l500 sig_type=std_logic lab=VK}
C {lab_pin.sym} 20 4560 0 0 {name=l501 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4530 0 0 {name=l502 sig_type=std_logic lab=VK}
C {lab_pin.sym} 20 4590 0 0 {name=l503 sig_type=std_logic lab=VSS}
T {unit} 60 4600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 4560 0 0 {name=Mk9c W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 4560 0 0 {name=l504 sig_type=std_logic lab=VK}
C {lab_pin.sym} 480 4560 0 0 {name=l505 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 4530 0 0 {name=l506 sig_type=std_logic lab=VK}
C {lab_pin.sym} 480 4590 0 0 {name=l507 sig_type=std_logic lab=VSS}
T {unit} 520 4600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 4560 0 0 {name=Mk9d W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 4560 0 0 {name=l508 sig_type=std_logic lab=VK}
C {lab_pin.sym} 940 4560 0 0 {name=l509 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 4530 0 0 {name=l510 sig_type=std_logic lab=VK}
C {lab_pin.sym} 940 4590 0 0 {name=l511 sig_type=std_logic lab=VSS}
T {unit} 980 4600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 4560 0 0 {name=Mk9e W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 4560 0 0 {name=l512 sig_type=std_logic lab=VK}
C {lab_pin.sym} 1400 4560 0 0 {name=l513 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 4530 0 0 {name=l514 sig_type=std_logic lab=VK}
C {lab_pin.sym} 1400 4590 0 0 {name=l515 sig_type=std_logic lab=VSS}
T {unit} 1440 4600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 4560 0 0 {name=Mk9f W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 4560 0 0 {name=l516 sig_type=std_logic lab=VK}
C {lab_pin.sym} 1860 4560 0 0 {name=l517 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 4530 0 0 {name=l518 sig_type=std_logic lab=VK}
C {lab_pin.sym} 1860 4590 0 0 {name=l519 sig_type=std_logic lab=VSS}
T {unit} 1900 4600 0 0 0.15 0.15 {}
