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
T {power-down: mirror gates to VDD} 520 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 400 0 0 {name=Mb2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 400 0 0 {name=l17 sig_type=std_logic lab=IB}
C {lab_pin.sym} 940 400 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 370 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 430 0 0 {name=l20 sig_type=std_logic lab=NB}
T {50 nA copy into the NMOS reference} 980 440 0 0 0.15 0.15 {}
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
T {power-down: NMOS gates to VSS} 1900 440 0 0 0.15 0.15 {}
T {input bias and cascode bias} 0 600 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=Mr3 W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l29 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 720 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 690 0 0 {name=l31 sig_type=std_logic lab=VB}
C {lab_pin.sym} 20 750 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {25 nA into the input bias diode} 60 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 720 0 0 {name=Ms4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 720 0 0 {name=l33 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 480 720 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 690 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 750 0 0 {name=l36 sig_type=std_logic lab=SB}
T {cuts the diode while off, so the pull-down draws nothing} 520 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 720 0 0 {name=Mr4 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 720 0 0 {name=l37 sig_type=std_logic lab=VB}
C {lab_pin.sym} 940 720 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 690 0 0 {name=l39 sig_type=std_logic lab=SB}
C {lab_pin.sym} 940 750 0 0 {name=l40 sig_type=std_logic lab=VB}
T {regular-vt drop puts the gm1 inputs near 0.95 V, 0.71 V at ss 1.62 V 0 C, so the tail keeps 0.16 V there} 980 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 720 0 0 {name=Mpd3b W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 720 0 0 {name=l41 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1400 720 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 690 0 0 {name=l43 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1400 750 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {held low while off so the diode charges it fast at enable} 1440 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 720 0 0 {name=Crb model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 690 0 0 {name=l45 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1840 750 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {1 pF keeps the bias quiet against the coupling resistors} 1900 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 720 0 0 {name=Mr5 W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 720 0 0 {name=l47 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2320 720 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 690 0 0 {name=l49 sig_type=std_logic lab=VK}
C {lab_pin.sym} 2320 750 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {25 nA into the cascode bias diode} 2360 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=Ms6 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1040 0 0 {name=l51 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 1040 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1010 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1070 0 0 {name=l54 sig_type=std_logic lab=SK}
T {cuts the diode while off} 60 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1040 0 0 {name=Mr6 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1040 0 0 {name=l55 sig_type=std_logic lab=VK}
C {lab_pin.sym} 480 1040 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1010 0 0 {name=l57 sig_type=std_logic lab=SK}
C {lab_pin.sym} 480 1070 0 0 {name=l58 sig_type=std_logic lab=VK}
T {narrow lvt diode puts the cascode gates near 1.2 V, 0.9 V at ss 1.62 V 0 C} 520 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1040 0 0 {name=Mpd3c W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1040 0 0 {name=l59 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 940 1040 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1010 0 0 {name=l61 sig_type=std_logic lab=VK}
C {lab_pin.sym} 940 1070 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {held low while off} 980 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 1040 0 0 {name=Crk model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 1010 0 0 {name=l63 sig_type=std_logic lab=VK}
C {lab_pin.sym} 1380 1070 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {1 pF decoupling} 1440 1080 0 0 0.15 0.15 {}
T {input coupling, 1:4 capacitive attenuation} 0 1240 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1360 0 0 {name=Cc1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1330 0 0 {name=l65 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 1390 0 0 {name=l66 sig_type=std_logic lab=G1P}
T {1 pF series, with Cg gives 1:4 so gm1 stays linear to 0.27 V at its input} 60 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1360 0 0 {name=Cc2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 1330 0 0 {name=l67 sig_type=std_logic lab=INN}
C {lab_pin.sym} 460 1390 0 0 {name=l68 sig_type=std_logic lab=G1N}
T {matched to XCc1} 520 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1360 0 0 {name=Cg1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 1330 0 0 {name=l69 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 920 1390 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {two 27 x 27 units a side (3 pF) make the 1:4 divider with Cc, so the pair sees a quarter of the preamp swing} 980 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 1360 0 0 {name=Cg2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 1330 0 0 {name=l71 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 1380 1390 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {matched to XCg1} 1440 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1840 1360 0 0 {name=Rb1 L=2500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1840 1390 0 0 {name=l73 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 1840 1330 0 0 {name=l74 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1820 1360 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {2.5 Mohm with 4 pF gives tau 10 us, corner 16 kHz} 1900 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 1360 0 0 {name=Rb2 L=2500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 1390 0 0 {name=l76 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 2300 1330 0 0 {name=l77 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2280 1360 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {matched to XRb1} 2360 1400 0 0 0.15 0.15 {}
T {gm1, tail set by the controller} 0 1560 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=Mg W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1680 0 0 {name=l79 sig_type=std_logic lab=IGAIN}
C {lab_pin.sym} 20 1680 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1650 0 0 {name=l81 sig_type=std_logic lab=IGAIN}
C {lab_pin.sym} 20 1710 0 0 {name=l82 sig_type=std_logic lab=SG}
T {takes i_gain, 20 nA to 1 uA} 60 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1680 0 0 {name=Mpd4 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1680 0 0 {name=l83 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 480 1680 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1650 0 0 {name=l85 sig_type=std_logic lab=IGAIN}
C {lab_pin.sym} 480 1710 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {power-down} 520 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1680 0 0 {name=Mt W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1680 0 0 {name=l87 sig_type=std_logic lab=IGAIN}
C {lab_pin.sym} 940 1680 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1650 0 0 {name=l89 sig_type=std_logic lab=T1}
C {lab_pin.sym} 940 1710 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {1:1 tail} 980 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1680 0 0 {name=M1a W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 1680 0 0 {name=l91 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 1400 1680 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 1650 0 0 {name=l93 sig_type=std_logic lab=C1A}
C {lab_pin.sym} 1400 1710 0 0 {name=l94 sig_type=std_logic lab=T1}
T {two W 20 L 2 units a side, interleaved ABBA with M1b; 80 um2 keeps the gate load on the divider small} 1440 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1680 0 0 {name=M1b W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1680 0 0 {name=l95 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 1860 1680 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 1650 0 0 {name=l97 sig_type=std_logic lab=C1B}
C {lab_pin.sym} 1860 1710 0 0 {name=l98 sig_type=std_logic lab=T1}
T {matched to XM1a} 1900 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 1680 0 0 {name=M1e W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2280 1680 0 0 {name=l99 sig_type=std_logic lab=VK}
C {lab_pin.sym} 2320 1680 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1650 0 0 {name=l101 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2320 1710 0 0 {name=l102 sig_type=std_logic lab=C1A}
T {cascode, keeps gm1 output conductance well below gm2} 2360 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2000 0 0 {name=M1f W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l103 sig_type=std_logic lab=VK}
C {lab_pin.sym} 20 2000 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1970 0 0 {name=l105 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 2030 0 0 {name=l106 sig_type=std_logic lab=C1B}
T {matched to XM1e} 60 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 2000 0 0 {name=M1c W=2 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2000 0 0 {name=l107 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 480 2000 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1970 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 2030 0 0 {name=l110 sig_type=std_logic lab=OUTN}
T {load diode, its drain is the output reference so the mirror sees equal drain voltages at every gain; long, so it runs in strong inversion at I_MAX and its mismatch stays under 1 %} 520 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 2000 0 0 {name=M1d W=2 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 2000 0 0 {name=l111 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 940 2000 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 1970 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 2030 0 0 {name=l114 sig_type=std_logic lab=OUTP}
T {20 um2 of gate keeps the mirror pole near 1 MHz at low i_gain} 980 2040 0 0 0.15 0.15 {}
T {gm2 wired as a resistor, resistor degenerated} 0 2200 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2320 0 0 {name=M2t1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2320 0 0 {name=l115 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 2320 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2290 0 0 {name=l117 sig_type=std_logic lab=S2A}
C {lab_pin.sym} 20 2350 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {50 nA unit} 60 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 2320 0 0 {name=M2t1b W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2320 0 0 {name=l119 sig_type=std_logic lab=NB}
C {lab_pin.sym} 480 2320 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 2290 0 0 {name=l121 sig_type=std_logic lab=S2A}
C {lab_pin.sym} 480 2350 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {second unit, 100 nA a side absorbs the offset current of gm1 under mismatch} 520 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 2320 0 0 {name=M2t2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2320 0 0 {name=l123 sig_type=std_logic lab=NB}
C {lab_pin.sym} 940 2320 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 2290 0 0 {name=l125 sig_type=std_logic lab=S2B}
C {lab_pin.sym} 940 2350 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {50 nA unit} 980 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2320 0 0 {name=M2t2b W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 2320 0 0 {name=l127 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1400 2320 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 2290 0 0 {name=l129 sig_type=std_logic lab=S2B}
C {lab_pin.sym} 1400 2350 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {second unit} 1440 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1840 2320 0 0 {name=Rs2 L=7750 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1840 2350 0 0 {name=l131 sig_type=std_logic lab=S2A}
C {lab_pin.sym} 1840 2290 0 0 {name=l132 sig_type=std_logic lab=S2B}
C {lab_pin.sym} 1820 2320 0 0 {name=l133 sig_type=std_logic lab=VSS}
T {8.6 Mohm sets gm2 near 130 nS and the output pole near 150 kHz} 1900 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2320 0 0 {name=M2a W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 2320 0 0 {name=l134 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2320 2320 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 2290 0 0 {name=l136 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2320 2350 0 0 {name=l137 sig_type=std_logic lab=S2A}
T {reference side} 2360 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2640 0 0 {name=M2b W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2640 0 0 {name=l138 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 2640 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2610 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2670 0 0 {name=l141 sig_type=std_logic lab=S2B}
T {input side, drain to VDD so the resistor body capacitance stays off the output} 60 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 2640 0 0 {name=M2c W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2640 0 0 {name=l142 sig_type=std_logic lab=D2}
C {lab_pin.sym} 480 2640 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 2610 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 2670 0 0 {name=l145 sig_type=std_logic lab=D2}
T {mirror diode} 520 2680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 2640 0 0 {name=M2d W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 2640 0 0 {name=l146 sig_type=std_logic lab=D2}
C {lab_pin.sym} 940 2640 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 2610 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 2670 0 0 {name=l149 sig_type=std_logic lab=OUTP}
T {mirror output} 980 2680 0 0 0.15 0.15 {}
T {power-down of the outputs} 0 3480 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=Mpd3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3600 0 0 {name=l182 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 3600 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3570 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3630 0 0 {name=l185 sig_type=std_logic lab=OUTN}
T {reference to VDD while off} 60 3640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 3600 0 0 {name=Mpd5 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3600 0 0 {name=l186 sig_type=std_logic lab=EN}
C {lab_pin.sym} 480 3600 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 3570 0 0 {name=l188 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 480 3630 0 0 {name=l189 sig_type=std_logic lab=OUTP}
T {output shorted to the reference while off} 520 3640 0 0 0.15 0.15 {}
T {second units of the pairs, tail degeneration, standing mirror current} 0 4160 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4280 0 0 {name=M1a2 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 4280 0 0 {name=l301 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 20 4280 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4250 0 0 {name=l303 sig_type=std_logic lab=C1A}
C {lab_pin.sym} 20 4310 0 0 {name=l304 sig_type=std_logic lab=T1}
T {second unit of M1a} 60 4320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 4280 0 0 {name=M1b2 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 4280 0 0 {name=l305 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 480 4280 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 4250 0 0 {name=l307 sig_type=std_logic lab=C1B}
C {lab_pin.sym} 480 4310 0 0 {name=l308 sig_type=std_logic lab=T1}
T {second unit of M1b} 520 4320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 4280 0 0 {name=M2a2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 4280 0 0 {name=l309 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 940 4280 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 4250 0 0 {name=l311 sig_type=std_logic lab=D2}
C {lab_pin.sym} 940 4310 0 0 {name=l312 sig_type=std_logic lab=S2A}
T {second unit of M2a} 980 4320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 4280 0 0 {name=M2b2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 4280 0 0 {name=l313 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1400 4280 0 0 {name=l314 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 4250 0 0 {name=l315 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 4310 0 0 {name=l316 sig_type=std_logic lab=S2B}
T {second unit of M2b} 1440 4320 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1840 4280 0 0 {name=Rg L=3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1840 4250 0 0 {name=l317 sig_type=std_logic lab=SG}
C {lab_pin.sym} 1840 4310 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 4280 0 0 {name=l319 sig_type=std_logic lab=VSS}
T {3.9 kohm under the diode lifts the tail current by exp(i R / n U_T), which cancels the fall of gm/I toward I_MAX} 1900 4320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4600 0 0 {name=M1s W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 4600 0 0 {name=l320 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 4600 0 0 {name=l321 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 4570 0 0 {name=l322 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 4630 0 0 {name=l323 sig_type=std_logic lab=VSS}
T {50 nA standing current keeps the mirror pole above 1 MHz at the lowest i_gain} 60 4640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 4600 0 0 {name=M2s1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 4600 0 0 {name=l324 sig_type=std_logic lab=NB}
C {lab_pin.sym} 480 4600 0 0 {name=l325 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 4570 0 0 {name=l326 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 480 4630 0 0 {name=l327 sig_type=std_logic lab=VSS}
T {returns the standing current} 520 4640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 4600 0 0 {name=M2s2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 4600 0 0 {name=l328 sig_type=std_logic lab=NB}
C {lab_pin.sym} 940 4600 0 0 {name=l329 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 4570 0 0 {name=l330 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 940 4630 0 0 {name=l331 sig_type=std_logic lab=VSS}
T {returns the gm2 mirror current} 980 4640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 4600 0 0 {name=M2s3 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 4600 0 0 {name=l332 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1400 4600 0 0 {name=l333 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 4570 0 0 {name=l334 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1400 4630 0 0 {name=l335 sig_type=std_logic lab=VSS}
T {returns the gm2 mirror current} 1440 4640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 4600 0 0 {name=Cg1b model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 4570 0 0 {name=l400 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 1840 4630 0 0 {name=l401 sig_type=std_logic lab=VSS}
T {second unit of Cg1} 1900 4640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 4600 0 0 {name=Cg2b model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 4570 0 0 {name=l402 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 2300 4630 0 0 {name=l403 sig_type=std_logic lab=VSS}
T {second unit of Cg2} 2360 4640 0 0 0.15 0.15 {}
