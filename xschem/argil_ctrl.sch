v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=IENV}
C {iopin.sym} -400 120 0 0 {name=p4 lab=IGAIN}
C {opin.sym} -400 160 0 0 {name=p5 lab=CLAMP}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IB}
C {ipin.sym} -400 240 0 0 {name=p7 lab=ENB}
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
T {bias mirror} 0 280 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=Mb W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l9 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 400 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 370 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l12 sig_type=std_logic lab=IB}
T {50 nA reference diode} 60 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 400 0 0 {name=Mpd1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 400 0 0 {name=l13 sig_type=std_logic lab=EN}
C {lab_pin.sym} 480 400 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 370 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 430 0 0 {name=l16 sig_type=std_logic lab=IB}
T {power-down} 520 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 400 0 0 {name=Mb2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 400 0 0 {name=l17 sig_type=std_logic lab=IB}
C {lab_pin.sym} 940 400 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 370 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 430 0 0 {name=l20 sig_type=std_logic lab=NB}
T {50 nA into the NMOS reference} 980 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 400 0 0 {name=Mnb W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 400 0 0 {name=l21 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1400 400 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 370 0 0 {name=l23 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1400 430 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {NMOS reference diode} 1440 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 400 0 0 {name=Mpd2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 400 0 0 {name=l25 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1860 400 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 370 0 0 {name=l27 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1860 430 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {power-down} 1900 440 0 0 0.15 0.15 {}
T {log of the envelope, made stiff by a follower loop} 0 600 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=ML W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l29 sig_type=std_logic lab=GL}
C {lab_pin.sym} 20 720 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 690 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 750 0 0 {name=l32 sig_type=std_logic lab=IENV}
T {log diode, same unit as the knee reference} 60 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 720 0 0 {name=Mh W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 720 0 0 {name=l33 sig_type=std_logic lab=IENV}
C {lab_pin.sym} 480 720 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 690 0 0 {name=l35 sig_type=std_logic lab=GL}
C {lab_pin.sym} 480 750 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {follower carries the resistor current, not the log diode} 520 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 720 0 0 {name=Mhs W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 720 0 0 {name=l37 sig_type=std_logic lab=IB}
C {lab_pin.sym} 940 720 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 690 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 750 0 0 {name=l40 sig_type=std_logic lab=GL}
T {50 nA follower bias} 980 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 720 0 0 {name=Mpd3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 720 0 0 {name=l41 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1400 720 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 690 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 750 0 0 {name=l44 sig_type=std_logic lab=GL}
T {power-down} 1440 760 0 0 0.15 0.15 {}
T {knee reference} 0 920 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=ME W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1040 0 0 {name=l45 sig_type=std_logic lab=VE}
C {lab_pin.sym} 20 1040 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1010 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1070 0 0 {name=l48 sig_type=std_logic lab=VE}
T {log of I_E, the envelope where the clamp lets go} 60 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1040 0 0 {name=MEs W=0.6 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1040 0 0 {name=l49 sig_type=std_logic lab=NB}
C {lab_pin.sym} 480 1040 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1010 0 0 {name=l51 sig_type=std_logic lab=VE}
C {lab_pin.sym} 480 1070 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {I_E about 30 nA, the clamp lets go near IENV = 28 nA} 520 1080 0 0 0.15 0.15 {}
T {inverting amplifier, alpha = R2/R1 = 7} 0 1240 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1360 0 0 {name=R1 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1390 0 0 {name=l53 sig_type=std_logic lab=GL}
C {lab_pin.sym} 0 1330 0 0 {name=l54 sig_type=std_logic lab=N}
C {lab_pin.sym} -20 1360 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {0.93 Mohm, the follower bias carries its current} 60 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 1360 0 0 {name=R2 L=7000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 1390 0 0 {name=l56 sig_type=std_logic lab=N}
C {lab_pin.sym} 460 1330 0 0 {name=l57 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 440 1360 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {6.5 Mohm, same width so the ratio holds over process} 520 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1360 0 0 {name=Cf model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 1330 0 0 {name=l59 sig_type=std_logic lab=N}
C {lab_pin.sym} 920 1390 0 0 {name=l60 sig_type=std_logic lab=OUT}
T {0.1 pF across R2 cancels the lag of its own capacitance, keeps the loop stable with no envelope} 980 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1360 0 0 {name=Mot W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 1360 0 0 {name=l61 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1400 1360 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 1330 0 0 {name=l63 sig_type=std_logic lab=AT}
C {lab_pin.sym} 1400 1390 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {100 nA first stage, sets the controller pole near 1 us} 1440 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1360 0 0 {name=Moa W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1360 0 0 {name=l65 sig_type=std_logic lab=N}
C {lab_pin.sym} 1860 1360 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 1330 0 0 {name=l67 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1860 1390 0 0 {name=l68 sig_type=std_logic lab=AT}
T {inverting input} 1900 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1360 0 0 {name=Mob W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 1360 0 0 {name=l69 sig_type=std_logic lab=VE}
C {lab_pin.sym} 2320 1360 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1330 0 0 {name=l71 sig_type=std_logic lab=A2}
C {lab_pin.sym} 2320 1390 0 0 {name=l72 sig_type=std_logic lab=AT}
T {non-inverting input on the knee reference} 2360 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1680 0 0 {name=Moc W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1680 0 0 {name=l73 sig_type=std_logic lab=A1}
C {lab_pin.sym} 20 1680 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1650 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1710 0 0 {name=l76 sig_type=std_logic lab=A1}
T {mirror diode} 60 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1680 0 0 {name=Mod W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1680 0 0 {name=l77 sig_type=std_logic lab=A1}
C {lab_pin.sym} 480 1680 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1650 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1710 0 0 {name=l80 sig_type=std_logic lab=A2}
T {mirror output} 520 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1680 0 0 {name=Mo2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 1680 0 0 {name=l81 sig_type=std_logic lab=A2}
C {lab_pin.sym} 940 1680 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 1650 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 1710 0 0 {name=l84 sig_type=std_logic lab=OUT}
T {second stage} 980 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1680 0 0 {name=Mo3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 1680 0 0 {name=l85 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1400 1680 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 1650 0 0 {name=l87 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1400 1710 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {100 nA second-stage load, drives R2} 1440 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 1680 0 0 {name=Cm model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 1650 0 0 {name=l89 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1840 1710 0 0 {name=l90 sig_type=std_logic lab=OUT}
T {0.13 pF Miller compensation} 1900 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1680 0 0 {name=Mpd4 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 1680 0 0 {name=l91 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2320 1680 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 1650 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 1710 0 0 {name=l94 sig_type=std_logic lab=A2}
T {power-down} 2360 1720 0 0 0.15 0.15 {}
T {hard minimum of i_gain: the exponentiating gate takes the higher of OS and VM} 0 1880 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=Mkt W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l95 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 2000 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1970 0 0 {name=l97 sig_type=std_logic lab=KT}
C {lab_pin.sym} 20 2030 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {20 nA comparator tail} 60 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 2000 0 0 {name=Mka W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2000 0 0 {name=l99 sig_type=std_logic lab=VM}
C {lab_pin.sym} 480 2000 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1970 0 0 {name=l101 sig_type=std_logic lab=K1}
C {lab_pin.sym} 480 2030 0 0 {name=l102 sig_type=std_logic lab=KT}
T {lvt pair, compares the shifted OUT with the clamp gate} 520 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 2000 0 0 {name=Mkb W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 2000 0 0 {name=l103 sig_type=std_logic lab=OS}
C {lab_pin.sym} 940 2000 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1970 0 0 {name=l105 sig_type=std_logic lab=K2}
C {lab_pin.sym} 940 2030 0 0 {name=l106 sig_type=std_logic lab=KT}
T {matched to XMka} 980 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 2000 0 0 {name=Mkc W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 2000 0 0 {name=l107 sig_type=std_logic lab=K1}
C {lab_pin.sym} 1400 2000 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1970 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 2030 0 0 {name=l110 sig_type=std_logic lab=K1}
T {mirror diode} 1440 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 2000 0 0 {name=Mkd W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 2000 0 0 {name=l111 sig_type=std_logic lab=K1}
C {lab_pin.sym} 1860 2000 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 1970 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 2030 0 0 {name=l114 sig_type=std_logic lab=K2}
T {mirror output} 1900 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2000 0 0 {name=Mpd5 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 2000 0 0 {name=l115 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2320 2000 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 1970 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 2030 0 0 {name=l118 sig_type=std_logic lab=K2}
T {clamp asserted while off} 2360 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2320 0 0 {name=Mk1 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2320 0 0 {name=l119 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 2320 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2290 0 0 {name=l121 sig_type=std_logic lab=KZ}
C {lab_pin.sym} 20 2350 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {second-stage load, the 5T output stays too high for an inverter} 60 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 2320 0 0 {name=Mk2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2320 0 0 {name=l123 sig_type=std_logic lab=K2}
C {lab_pin.sym} 480 2320 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 2290 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 2350 0 0 {name=l126 sig_type=std_logic lab=KZ}
T {second stage} 520 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 2320 0 0 {name=Mpd7 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2320 0 0 {name=l127 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 940 2320 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 2290 0 0 {name=l129 sig_type=std_logic lab=KZ}
C {lab_pin.sym} 940 2350 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {power-down} 980 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2320 0 0 {name=Mk3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 2320 0 0 {name=l131 sig_type=std_logic lab=KZ}
C {lab_pin.sym} 1400 2320 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 2290 0 0 {name=l133 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1400 2350 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {inverter} 1440 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2320 0 0 {name=Mk4 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2320 0 0 {name=l135 sig_type=std_logic lab=KZ}
C {lab_pin.sym} 1860 2320 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 2290 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 2350 0 0 {name=l138 sig_type=std_logic lab=CLAMP}
T {inverter} 1900 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2320 0 0 {name=Mk5 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 2320 0 0 {name=l139 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 2320 2320 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 2290 0 0 {name=l141 sig_type=std_logic lab=CLB}
C {lab_pin.sym} 2320 2350 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {inverter} 2360 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=Mk6 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2640 0 0 {name=l143 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 20 2640 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2610 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2670 0 0 {name=l146 sig_type=std_logic lab=CLB}
T {inverter} 60 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 2640 0 0 {name=Ms1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2640 0 0 {name=l147 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 480 2640 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 2610 0 0 {name=l149 sig_type=std_logic lab=OS}
C {lab_pin.sym} 480 2670 0 0 {name=l150 sig_type=std_logic lab=MG}
T {passes OS when not clamped} 520 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 2640 0 0 {name=Ms2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2640 0 0 {name=l151 sig_type=std_logic lab=CLB}
C {lab_pin.sym} 940 2640 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 2610 0 0 {name=l153 sig_type=std_logic lab=VM}
C {lab_pin.sym} 940 2670 0 0 {name=l154 sig_type=std_logic lab=MG}
T {passes VM when clamped} 980 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2640 0 0 {name=Ms1n W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 2640 0 0 {name=l173 sig_type=std_logic lab=CLB}
C {lab_pin.sym} 1400 2640 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 2610 0 0 {name=l175 sig_type=std_logic lab=OS}
C {lab_pin.sym} 1400 2670 0 0 {name=l176 sig_type=std_logic lab=MG}
T {NMOS half, the gate sits at 0.5 to 1.4 V} 1440 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 2640 0 0 {name=Ms2n W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2640 0 0 {name=l177 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 1860 2640 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 2610 0 0 {name=l179 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1860 2670 0 0 {name=l180 sig_type=std_logic lab=MG}
T {NMOS half} 1900 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 2640 0 0 {name=Mf W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2280 2640 0 0 {name=l181 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2320 2640 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 2610 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 2670 0 0 {name=l184 sig_type=std_logic lab=OS}
T {lvt follower shifts OUT from the lvt log down to the regular exponentiator and leaves it room at 1.62 V} 2360 2680 0 0 0.15 0.15 {}
T {exponentiating transistor, regular threshold, eight units} 0 2840 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2960 0 0 {name=MM W=5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2960 0 0 {name=l185 sig_type=std_logic lab=VM}
C {lab_pin.sym} 20 2960 0 0 {name=l186 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2930 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2990 0 0 {name=l188 sig_type=std_logic lab=VM}
T {one unit at I_MAX / 8 gives the clamp gate} 60 3000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 2960 0 0 {name=MMs1 W=1.17 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2960 0 0 {name=l189 sig_type=std_logic lab=NB}
C {lab_pin.sym} 480 2960 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 2930 0 0 {name=l191 sig_type=std_logic lab=VM}
C {lab_pin.sym} 480 2990 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {60 nA} 520 3000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 2960 0 0 {name=MMs2 W=1.17 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2960 0 0 {name=l193 sig_type=std_logic lab=NB}
C {lab_pin.sym} 940 2960 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 2930 0 0 {name=l195 sig_type=std_logic lab=VM}
C {lab_pin.sym} 940 2990 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {60 nA, so I_MAX = 1 uA} 980 3000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2960 0 0 {name=Mfs W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 2960 0 0 {name=l197 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1400 2960 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 2930 0 0 {name=l199 sig_type=std_logic lab=OS}
C {lab_pin.sym} 1400 2990 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {50 nA follower bias, slews the 0.8 pF gate at 60 mV/us} 1440 3000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2960 0 0 {name=Mpd6 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2960 0 0 {name=l159 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1860 2960 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 2930 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 2990 0 0 {name=l162 sig_type=std_logic lab=MG}
T {i_gain off while powered down} 1900 3000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2960 0 0 {name=MX1 W=5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 2960 0 0 {name=l201 sig_type=std_logic lab=MG}
C {lab_pin.sym} 2320 2960 0 0 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 2930 0 0 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 2990 0 0 {name=l204 sig_type=std_logic lab=IGAIN}
T {W/L 5 in all: the bending law of this bin stays within 10 % from 17 nA to 1 uA} 2360 3000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3280 0 0 {name=MX2 W=5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3280 0 0 {name=l205 sig_type=std_logic lab=MG}
C {lab_pin.sym} 20 3280 0 0 {name=l206 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3250 0 0 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3310 0 0 {name=l208 sig_type=std_logic lab=IGAIN}
T {unit} 60 3320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 3280 0 0 {name=MX3 W=5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3280 0 0 {name=l209 sig_type=std_logic lab=MG}
C {lab_pin.sym} 480 3280 0 0 {name=l210 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 3250 0 0 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 3310 0 0 {name=l212 sig_type=std_logic lab=IGAIN}
T {unit} 520 3320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 3280 0 0 {name=MX4 W=5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 3280 0 0 {name=l213 sig_type=std_logic lab=MG}
C {lab_pin.sym} 940 3280 0 0 {name=l214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 3250 0 0 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 3310 0 0 {name=l216 sig_type=std_logic lab=IGAIN}
T {unit} 980 3320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 3280 0 0 {name=MX5 W=5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 3280 0 0 {name=l217 sig_type=std_logic lab=MG}
C {lab_pin.sym} 1400 3280 0 0 {name=l218 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 3250 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 3310 0 0 {name=l220 sig_type=std_logic lab=IGAIN}
T {unit} 1440 3320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 3280 0 0 {name=MX6 W=5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3280 0 0 {name=l221 sig_type=std_logic lab=MG}
C {lab_pin.sym} 1860 3280 0 0 {name=l222 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 3250 0 0 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 3310 0 0 {name=l224 sig_type=std_logic lab=IGAIN}
T {unit} 1900 3320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 3280 0 0 {name=MX7 W=5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 3280 0 0 {name=l225 sig_type=std_logic lab=MG}
C {lab_pin.sym} 2320 3280 0 0 {name=l226 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 3250 0 0 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 3310 0 0 {name=l228 sig_type=std_logic lab=IGAIN}
T {unit} 2360 3320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=MX8 W=5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3600 0 0 {name=l229 sig_type=std_logic lab=MG}
C {lab_pin.sym} 20 3600 0 0 {name=l230 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3570 0 0 {name=l231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3630 0 0 {name=l232 sig_type=std_logic lab=IGAIN}
T {unit} 60 3640 0 0 0.15 0.15 {}
