v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -2000 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -2000 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -2000 -220 0 0 {name=p3 lab=INP}
C {ipin.sym} -2000 -180 0 0 {name=p4 lab=INN}
C {opin.sym} -2000 -140 0 0 {name=p5 lab=OUTP}
C {opin.sym} -2000 -100 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -2000 -60 0 0 {name=p7 lab=IGAIN}
C {iopin.sym} -2000 -20 0 0 {name=p8 lab=IB}
C {ipin.sym} -2000 20 0 0 {name=p9 lab=ENB}
T {bias mirror, input bias and cascode bias} -1800 -400 0 0 0.35 0.35 {}
N -1720 -200 -1640 -200 {lab=VDD}
N -1640 -200 -1400 -200 {lab=VDD}
N -1400 -200 -1080 -200 {lab=VDD}
N -1080 -200 -720 -200 {lab=VDD}
N -720 -200 -320 -200 {lab=VDD}
C {lab_pin.sym} -1720 -200 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -1740 -120 0 0 {name=Mpd1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1760 -120 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} -1720 -120 2 0 {name=l3 sig_type=std_logic lab=VDD}
N -1720 -150 -1720 -200 {lab=VDD}
N -1720 -90 -1720 -60 {lab=IB}
T {power-down: mirror gates to VDD} -1900 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1620 -120 0 1 {name=Mb W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1640 -120 0 0 {name=l4 sig_type=std_logic lab=VDD}
N -1640 -150 -1640 -200 {lab=VDD}
N -1600 -120 -1520 -120 {lab=IB}
N -1520 -120 -1440 -120 {lab=IB}
N -1640 -90 -1640 -60 {lab=IB}
N -1640 -60 -1520 -60 {lab=IB}
N -1520 -60 -1520 -120 {lab=IB}
N -1720 -60 -1640 -60 {lab=IB}
N -1800 -60 -1720 -60 {lab=IB}
C {lab_pin.sym} -1800 -60 0 0 {name=l5 sig_type=std_logic lab=IB}
T {50 nA reference diode} -1700 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1420 -120 0 0 {name=Mb2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1400 -120 2 0 {name=l6 sig_type=std_logic lab=VDD}
N -1400 -150 -1400 -200 {lab=VDD}
N -1400 -90 -1400 0 {lab=NB}
T {50 nA copy into the NMOS reference} -1380 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1380 60 0 1 {name=Mnb W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1400 60 0 0 {name=l7 sig_type=std_logic lab=VSS}
N -1400 0 -1400 30 {lab=NB}
N -1400 0 -1360 0 {lab=NB}
N -1360 0 -1360 60 {lab=NB}
N -1360 0 -1240 0 {lab=NB}
N -1240 0 -1180 0 {lab=NB}
C {lab_pin.sym} -1180 0 2 0 {name=l8 sig_type=std_logic lab=NB}
T {NMOS reference diode, the W 2 L 8 unit of every NB copy; L 8 keeps copies alike at different drain voltages} -1700 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1260 60 0 0 {name=Mpd2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1280 60 0 0 {name=l9 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -1240 60 2 0 {name=l10 sig_type=std_logic lab=VSS}
N -1240 30 -1240 0 {lab=NB}
T {power-down: NMOS gates to VSS} -1300 170 0 0 0.15 0.15 {}
N -1400 90 -1400 140 {lab=VSS}
N -1240 90 -1240 140 {lab=VSS}
N -1400 140 -1240 140 {lab=VSS}
C {lab_pin.sym} -1400 140 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -120 0 0 {name=Ms4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 -120 0 0 {name=l12 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -1080 -120 2 0 {name=l13 sig_type=std_logic lab=VDD}
N -1080 -150 -1080 -200 {lab=VDD}
N -1080 -90 -1080 -50 {lab=SB}
T {cuts the diode while off, so the pull-down draws nothing} -1060 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -20 0 0 {name=Mr4 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1080 -20 2 0 {name=l14 sig_type=std_logic lab=VDD}
N -1120 -20 -1120 40 {lab=VB}
N -1120 40 -1080 40 {lab=VB}
N -1080 10 -1080 40 {lab=VB}
N -1080 40 -1080 80 {lab=VB}
N -1080 40 -960 40 {lab=VB}
N -960 40 -880 40 {lab=VB}
N -880 40 -820 40 {lab=VB}
C {lab_pin.sym} -820 40 2 0 {name=l15 sig_type=std_logic lab=VB}
T {regular-vt drop puts the gm1 inputs near 0.95 V, 0.71 V at ss 1.62 V 0 C, so the tail keeps 0.16 V there} -1060 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1100 110 0 0 {name=Mr3 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 110 0 0 {name=l16 sig_type=std_logic lab=NB}
C {lab_pin.sym} -1080 110 2 0 {name=l17 sig_type=std_logic lab=VSS}
T {25 nA into the input bias diode} -1160 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -980 110 0 0 {name=Mpd3b W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1000 110 0 0 {name=l18 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -960 110 2 0 {name=l19 sig_type=std_logic lab=VSS}
N -960 80 -960 40 {lab=VB}
T {held low while off so the diode charges it fast at enable} -1000 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -880 100 0 0 {name=Crb model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N -880 40 -880 70 {lab=VB}
N -880 130 -880 170 {lab=VSS}
T {1 pF keeps the bias quiet against the coupling resistors} -860 200 0 0 0.15 0.15 {}
N -1080 140 -1080 170 {lab=VSS}
N -960 140 -960 170 {lab=VSS}
N -1080 170 -960 170 {lab=VSS}
N -960 170 -880 170 {lab=VSS}
N -880 170 -720 170 {lab=VSS}
N -720 170 -600 170 {lab=VSS}
N -600 170 -520 170 {lab=VSS}
N -520 170 -320 170 {lab=VSS}
C {lab_pin.sym} -1080 170 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -740 -120 0 0 {name=Ms6 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -760 -120 0 0 {name=l21 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -720 -120 2 0 {name=l22 sig_type=std_logic lab=VDD}
N -720 -150 -720 -200 {lab=VDD}
N -720 -90 -720 -50 {lab=SK}
T {cuts the diode while off} -700 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -740 -20 0 0 {name=Mr6 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -720 -20 2 0 {name=l23 sig_type=std_logic lab=VDD}
N -760 -20 -760 40 {lab=VK}
N -760 40 -720 40 {lab=VK}
N -720 10 -720 40 {lab=VK}
N -720 40 -720 80 {lab=VK}
N -720 40 -600 40 {lab=VK}
N -600 40 -520 40 {lab=VK}
N -520 40 -460 40 {lab=VK}
C {lab_pin.sym} -460 40 2 0 {name=l24 sig_type=std_logic lab=VK}
T {narrow lvt diode puts the cascode gates near 1.2 V, 0.9 V at ss 1.62 V 0 C} -700 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -740 110 0 0 {name=Mr5 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -760 110 0 0 {name=l25 sig_type=std_logic lab=NB}
C {lab_pin.sym} -720 110 2 0 {name=l26 sig_type=std_logic lab=VSS}
N -720 140 -720 170 {lab=VSS}
T {25 nA into the cascode bias diode} -800 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -620 110 0 0 {name=Mpd3c W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -640 110 0 0 {name=l27 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -600 110 2 0 {name=l28 sig_type=std_logic lab=VSS}
N -600 80 -600 40 {lab=VK}
N -600 140 -600 170 {lab=VSS}
T {held low while off} -640 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -520 100 0 0 {name=Crk model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N -520 40 -520 70 {lab=VK}
N -520 130 -520 170 {lab=VSS}
T {1 pF decoupling} -500 200 0 0 0.15 0.15 {}
T {local enable} -420 -300 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} -340 -120 0 0 {name=Mi2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -120 2 0 {name=l29 sig_type=std_logic lab=VDD}
N -320 -150 -320 -200 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -340 60 0 0 {name=Mi1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 60 2 0 {name=l30 sig_type=std_logic lab=VSS}
N -320 90 -320 170 {lab=VSS}
N -360 -120 -360 -30 {lab=ENB}
N -360 -30 -360 60 {lab=ENB}
N -420 -30 -360 -30 {lab=ENB}
C {lab_pin.sym} -420 -30 0 0 {name=l31 sig_type=std_logic lab=ENB}
N -320 -90 -320 -30 {lab=EN}
N -320 -30 -320 30 {lab=EN}
N -320 -30 -260 -30 {lab=EN}
C {lab_pin.sym} -260 -30 2 0 {name=l32 sig_type=std_logic lab=EN}
T {minimum inverter} -300 110 0 0 0.15 0.15 {}
T {input coupling, 1:4 capacitive attenuation} 0 -300 0 0 0.35 0.35 {}
N 0 60 80 60 {lab=INN}
C {lab_pin.sym} 0 60 0 0 {name=l33 sig_type=std_logic lab=INN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 90 0 0 {name=Cc2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF series, with Cg gives 1:4 so gm1 stays linear to 0.27 V at its input} 0 -60 0 0 0.15 0.15 {}
N 80 120 80 150 {lab=G1N}
N 80 150 160 150 {lab=G1N}
C {lab_wire.sym} 120 150 0 0 {name=l124 sig_type=std_logic lab=G1N}
N 160 150 240 150 {lab=G1N}
N 240 150 320 150 {lab=G1N}
N 320 150 520 150 {lab=G1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 210 0 0 {name=Cg2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
N 160 150 160 180 {lab=G1N}
N 160 240 160 270 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 210 0 0 {name=Cg2b model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
N 240 150 240 180 {lab=G1N}
N 240 240 240 270 {lab=VSS}
N 160 270 240 270 {lab=VSS}
C {lab_pin.sym} 160 270 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {two 27 x 27 units a side (3 pF) make the 1:4 divider with Cc} 100 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 90 0 0 {name=Rb2 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
N 320 120 320 150 {lab=G1N}
C {lab_pin.sym} 320 60 2 0 {name=l35 sig_type=std_logic lab=VB}
C {lab_pin.sym} 300 90 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {2.2 Mohm with 4 pF gives tau 9 us, corner 18 kHz} 340 0 0 0 0.15 0.15 {}
N 0 390 80 390 {lab=INP}
C {lab_pin.sym} 0 390 0 0 {name=l37 sig_type=std_logic lab=INP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 420 0 0 {name=Cc1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {matched to Cc2} 100 340 0 0 0.15 0.15 {}
N 80 450 80 480 {lab=G1P}
N 80 480 160 480 {lab=G1P}
C {lab_wire.sym} 120 480 0 0 {name=l125 sig_type=std_logic lab=G1P}
N 160 480 240 480 {lab=G1P}
N 240 480 320 480 {lab=G1P}
N 320 480 1060 480 {lab=G1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 540 0 0 {name=Cg1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
N 160 480 160 510 {lab=G1P}
N 160 570 160 600 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 540 0 0 {name=Cg1b model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
N 240 480 240 510 {lab=G1P}
N 240 570 240 600 {lab=VSS}
N 160 600 240 600 {lab=VSS}
C {lab_pin.sym} 160 600 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {matched to Cg2, Cg2b} 100 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 420 0 0 {name=Rb1 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
N 320 450 320 480 {lab=G1P}
C {lab_pin.sym} 320 390 2 0 {name=l39 sig_type=std_logic lab=VB}
C {lab_pin.sym} 300 420 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {matched to Rb2} 340 340 0 0 0.15 0.15 {}
T {gm1: NMOS pair with lvt cascodes into a PMOS mirror, tail set by the controller} 500 -340 0 0 0.35 0.35 {}
N 700 -240 880 -240 {lab=VDD}
C {lab_pin.sym} 700 -240 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -140 0 1 {name=M1c W=4 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 -140 0 0 {name=l42 sig_type=std_logic lab=VDD}
N 700 -170 700 -240 {lab=VDD}
N 740 -140 790 -140 {lab=OUTN}
N 790 -140 840 -140 {lab=OUTN}
N 700 -110 700 -80 {lab=OUTN}
N 700 -80 790 -80 {lab=OUTN}
N 790 -80 790 -140 {lab=OUTN}
N 700 -80 700 -30 {lab=OUTN}
T {mirror diode, its drain is the output reference so both mirror devices see equal drain voltages; W 4 L 10 keeps it in strong inversion at I_MAX and leaves OUTN high enough for a 0.2 V output offset} 480 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -140 0 0 {name=M1d W=4 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -140 2 0 {name=l43 sig_type=std_logic lab=VDD}
N 880 -170 880 -240 {lab=VDD}
N 880 -110 880 -60 {lab=OUTP}
N 880 -60 880 -30 {lab=OUTP}
T {mirror output, matched to M1c} 900 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 0 0 0 {name=M1e W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 0 0 0 {name=l44 sig_type=std_logic lab=VK}
C {lab_pin.sym} 700 0 2 0 {name=l45 sig_type=std_logic lab=VSS}
T {lvt cascodes, W 4 L 1: lift the output resistance of gm1 far above 1/gm2, narrow to keep the output node small} 420 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 1 {name=M1f W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 0 2 0 {name=l46 sig_type=std_logic lab=VK}
C {lab_pin.sym} 880 0 0 0 {name=l47 sig_type=std_logic lab=VSS}
N 700 30 700 60 {lab=C1A}
N 700 60 700 100 {lab=C1A}
N 700 100 700 120 {lab=C1A}
N 580 100 700 100 {lab=C1A}
N 580 100 580 120 {lab=C1A}
N 700 60 1240 60 {lab=C1A}
N 880 30 880 40 {lab=C1B}
N 880 40 880 100 {lab=C1B}
N 880 100 880 120 {lab=C1B}
N 880 100 1000 100 {lab=C1B}
N 1000 100 1000 120 {lab=C1B}
N 880 40 1340 40 {lab=C1B}
C {sky130_fd_pr/nfet_01v8.sym} 560 150 0 0 {name=M1a2 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 150 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 150 0 0 {name=M1a W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 150 2 0 {name=l49 sig_type=std_logic lab=VSS}
N 520 150 540 150 {lab=G1N}
N 520 150 520 80 {lab=G1N}
N 520 80 660 80 {lab=G1N}
N 660 80 660 150 {lab=G1N}
T {two W 20 L 2 units a side, interleaved ABBA with M1b; 80 um2 keeps the gate load on the divider small} 420 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 1 {name=M1b W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 150 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 150 0 1 {name=M1b2 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 150 0 0 {name=l51 sig_type=std_logic lab=VSS}
N 1060 480 1060 150 {lab=G1P}
N 1060 150 1040 150 {lab=G1P}
N 1060 150 1060 80 {lab=G1P}
N 1060 80 920 80 {lab=G1P}
N 920 80 920 150 {lab=G1P}
T {matched to M1a} 940 200 0 0 0.15 0.15 {}
N 580 180 580 220 {lab=T1}
N 700 180 700 220 {lab=T1}
N 880 180 880 220 {lab=T1}
N 1000 180 1000 220 {lab=T1}
N 580 220 700 220 {lab=T1}
N 700 220 790 220 {lab=T1}
N 790 220 880 220 {lab=T1}
N 880 220 1000 220 {lab=T1}
N 790 220 790 270 {lab=T1}
C {sky130_fd_pr/nfet_01v8.sym} 770 300 0 0 {name=Mt W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 790 300 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {1:1 copy of i_gain, W 8 L 4 so that drain voltage moves the copy little} 820 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 630 300 0 1 {name=Mg W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 610 300 0 0 {name=l53 sig_type=std_logic lab=VSS}
N 650 300 700 300 {lab=IGAIN}
N 700 300 750 300 {lab=IGAIN}
N 610 270 610 250 {lab=IGAIN}
N 610 250 700 250 {lab=IGAIN}
N 700 250 700 300 {lab=IGAIN}
N 540 250 610 250 {lab=IGAIN}
N 480 250 540 250 {lab=IGAIN}
C {lab_pin.sym} 480 250 0 0 {name=l54 sig_type=std_logic lab=IGAIN}
T {takes i_gain, 20 nA to 1 uA} 420 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 330 0 0 {name=Mpd4 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 330 0 0 {name=l55 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 540 330 2 0 {name=l56 sig_type=std_logic lab=VSS}
N 540 250 540 300 {lab=IGAIN}
N 540 360 540 440 {lab=VSS}
T {power-down} 400 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 610 390 0 0 {name=Rg L=3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 590 390 0 0 {name=l57 sig_type=std_logic lab=VSS}
N 610 330 610 360 {lab=SG}
N 610 420 610 440 {lab=VSS}
T {3.9 kohm under the diode lifts the tail current by exp(i R / n U_T), which cancels the fall of gm/I toward I_MAX} 420 500 0 0 0.15 0.15 {}
N 790 330 790 440 {lab=VSS}
N 540 440 610 440 {lab=VSS}
N 610 440 790 440 {lab=VSS}
C {lab_pin.sym} 540 440 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {correction pair: a slice of i_gain steered between the gm1 drains by the servo} 1180 -20 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 150 0 0 {name=M3b W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 150 0 0 {name=l59 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1240 150 2 0 {name=l60 sig_type=std_logic lab=VSS}
N 1240 60 1240 120 {lab=C1A}
T {reference side at VB} 1100 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 150 0 1 {name=M3a W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 150 2 0 {name=l61 sig_type=std_logic lab=SERVO}
C {lab_pin.sym} 1340 150 0 0 {name=l62 sig_type=std_logic lab=VSS}
N 1340 40 1340 120 {lab=C1B}
T {W 4 L 2 keeps the pair in weak inversion at 70 nA, so the servo node moves 30 mV for the largest gm1 offset} 1400 110 0 0 0.15 0.15 {}
N 1240 180 1240 220 {lab=T3}
N 1340 180 1340 220 {lab=T3}
N 1240 220 1290 220 {lab=T3}
N 1290 220 1340 220 {lab=T3}
N 1290 220 1290 250 {lab=T3}
N 1290 250 1290 270 {lab=T3}
N 1290 250 1410 250 {lab=T3}
N 1410 250 1410 270 {lab=T3}
C {sky130_fd_pr/nfet_01v8.sym} 1270 300 0 0 {name=M3t W=1 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1250 300 0 0 {name=l63 sig_type=std_logic lab=IGAIN}
C {lab_pin.sym} 1290 300 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {W/L of Mg / 20: about i_gain / 21, so the correction follows the gain like the offset of gm1} 1100 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1390 300 0 0 {name=M3f W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 300 0 0 {name=l65 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1410 300 2 0 {name=l66 sig_type=std_logic lab=VSS}
T {25 nA floor: range for the fixed offset of gm2 at low i_gain, and a loop that slows only 3 times at I_MAX less 34 dB} 1100 520 0 0 0.15 0.15 {}
N 1290 330 1290 400 {lab=VSS}
N 1410 330 1410 400 {lab=VSS}
N 1290 400 1410 400 {lab=VSS}
C {lab_pin.sym} 1290 400 0 0 {name=l67 sig_type=std_logic lab=VSS}
N 790 -80 1500 -80 {lab=OUTN}
N 1500 -80 1740 -80 {lab=OUTN}
N 1740 -80 1860 -80 {lab=OUTN}
N 1860 -80 2020 -80 {lab=OUTN}
N 2020 -80 2940 -80 {lab=OUTN}
N 2940 -80 3600 -80 {lab=OUTN}
C {lab_pin.sym} 2940 -80 2 0 {name=l68 sig_type=std_logic lab=OUTN}
N 880 -60 1620 -60 {lab=OUTP}
N 1620 -60 1900 -60 {lab=OUTP}
N 1900 -60 2400 -60 {lab=OUTP}
N 2400 -60 2580 -60 {lab=OUTP}
N 2580 -60 2680 -60 {lab=OUTP}
N 2680 -60 2800 -60 {lab=OUTP}
N 2800 -60 2900 -60 {lab=OUTP}
N 2900 -60 3020 -60 {lab=OUTP}
C {lab_pin.sym} 2900 -60 0 0 {name=l69 sig_type=std_logic lab=OUTP}
T {standing current and power-down of the outputs} 1460 -340 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 100 0 0 {name=M1s W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 100 0 0 {name=l70 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1500 100 2 0 {name=l71 sig_type=std_logic lab=VSS}
N 1500 -80 1500 70 {lab=OUTN}
T {50 nA standing current keeps the mirror pole near 1 MHz at the lowest i_gain} 1460 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M2s1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 100 0 0 {name=l72 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1620 100 2 0 {name=l73 sig_type=std_logic lab=VSS}
N 1620 -60 1620 70 {lab=OUTP}
T {returns the standing current} 1460 250 0 0 0.15 0.15 {}
N 1500 130 1500 180 {lab=VSS}
N 1620 130 1620 180 {lab=VSS}
N 1500 180 1620 180 {lab=VSS}
C {lab_pin.sym} 1500 180 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -160 0 0 {name=Mpd3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -160 0 0 {name=l75 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1740 -160 2 0 {name=l76 sig_type=std_logic lab=VDD}
N 1740 -190 1740 -240 {lab=VDD}
C {lab_pin.sym} 1740 -240 2 0 {name=l77 sig_type=std_logic lab=VDD}
N 1740 -130 1740 -80 {lab=OUTN}
T {reference to VDD while off} 1760 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 0 0 0 {name=Mpd5 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 0 0 0 {name=l78 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1860 0 2 0 {name=l79 sig_type=std_logic lab=VDD}
N 1860 -30 1860 -80 {lab=OUTN}
N 1860 30 1860 50 {lab=OUTP}
N 1860 50 1900 50 {lab=OUTP}
N 1900 50 1900 -60 {lab=OUTP}
T {output shorted to the reference while off} 1760 80 0 0 0.15 0.15 {}
T {gm2 wired as a resistor: degenerated pair, reference side mirrored onto the output} 2000 -340 0 0 0.35 0.35 {}
N 2200 -240 2400 -240 {lab=VDD}
C {lab_pin.sym} 2200 -240 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 -140 0 1 {name=M2c W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2200 -140 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 -200 0 0 {name=R2c L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2180 -200 0 0 {name=l126 sig_type=std_logic lab=VSS}
N 2200 -230 2200 -240 {lab=VDD}
T {1 Mohm drops 0.1 V and cuts the mirror's offset current about 2.5 times} 1980 -280 0 0 0.15 0.15 {}
N 2240 -140 2300 -140 {lab=D2}
N 2300 -140 2360 -140 {lab=D2}
N 2200 -110 2200 -100 {lab=D2}
N 2200 -100 2300 -100 {lab=D2}
N 2300 -100 2300 -140 {lab=D2}
N 2200 -100 2200 100 {lab=D2}
T {mirror diode of the reference side} 2040 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 -140 0 0 {name=M2d W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2400 -140 2 0 {name=l82 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 -200 0 0 {name=R2d L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2380 -200 0 0 {name=l127 sig_type=std_logic lab=VSS}
N 2400 -230 2400 -240 {lab=VDD}
N 2400 -110 2400 -60 {lab=OUTP}
T {mirror output onto OUTP} 2420 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2060 150 0 0 {name=M2a2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 150 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2180 150 0 0 {name=M2a W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 150 2 0 {name=l84 sig_type=std_logic lab=VSS}
N 2020 -80 2020 80 {lab=OUTN}
N 2020 80 2020 150 {lab=OUTN}
N 2020 150 2040 150 {lab=OUTN}
N 2020 80 2160 80 {lab=OUTN}
N 2160 80 2160 150 {lab=OUTN}
N 2080 120 2080 100 {lab=D2}
N 2080 100 2200 100 {lab=D2}
N 2200 100 2200 120 {lab=D2}
T {two W 2 L 1 units a side, ABBA with M2b} 1960 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2420 150 0 1 {name=M2b W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 150 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2540 150 0 1 {name=M2b2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 150 0 0 {name=l86 sig_type=std_logic lab=VSS}
N 2580 -60 2580 80 {lab=OUTP}
N 2580 80 2580 150 {lab=OUTP}
N 2580 150 2560 150 {lab=OUTP}
N 2580 80 2440 80 {lab=OUTP}
N 2440 80 2440 150 {lab=OUTP}
N 2400 120 2400 100 {lab=VDD}
N 2400 100 2460 100 {lab=VDD}
N 2460 100 2520 100 {lab=VDD}
N 2520 100 2520 120 {lab=VDD}
C {lab_pin.sym} 2460 100 2 0 {name=l87 sig_type=std_logic lab=VDD}
T {input side, drain to VDD so that the resistor body capacitance stays off the output} 2420 40 0 0 0.15 0.15 {}
N 2080 180 2080 220 {lab=S2A}
N 2200 180 2200 220 {lab=S2A}
N 2080 220 2200 220 {lab=S2A}
N 2200 220 2300 220 {lab=S2A}
N 2080 220 2080 270 {lab=S2A}
N 2200 220 2200 270 {lab=S2A}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 190 0 0 {name=Rs2 L=7000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 190 0 0 {name=l88 sig_type=std_logic lab=VSS}
N 2300 160 2340 160 {lab=S2B}
N 2340 160 2340 200 {lab=S2B}
N 2340 200 2400 200 {lab=S2B}
N 2400 180 2400 200 {lab=S2B}
N 2400 200 2520 200 {lab=S2B}
N 2520 180 2520 200 {lab=S2B}
N 2400 200 2400 270 {lab=S2B}
N 2520 200 2520 270 {lab=S2B}
T {7.8 Mohm sets gm2 near 140 nS and the output pole near 150 kHz with the drawn wiring} 2220 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2060 300 0 0 {name=M2t1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 300 0 0 {name=l89 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2080 300 2 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2180 300 0 0 {name=M2t1b W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 300 0 0 {name=l91 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2200 300 2 0 {name=l92 sig_type=std_logic lab=VSS}
T {100 nA a side from two 50 nA units, which absorbs the offset current of gm1} 1960 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2420 300 0 1 {name=M2t2 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 300 2 0 {name=l93 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2400 300 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2540 300 0 1 {name=M2t2b W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 300 2 0 {name=l95 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2520 300 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {matched to M2t1} 2420 360 0 0 0.15 0.15 {}
N 2080 330 2080 380 {lab=VSS}
N 2200 330 2200 380 {lab=VSS}
N 2400 330 2400 380 {lab=VSS}
N 2520 330 2520 380 {lab=VSS}
N 2080 380 2200 380 {lab=VSS}
N 2200 380 2400 380 {lab=VSS}
N 2400 380 2520 380 {lab=VSS}
C {lab_pin.sym} 2080 380 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2660 100 0 0 {name=M2s2 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 100 0 0 {name=l98 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2680 100 2 0 {name=l99 sig_type=std_logic lab=VSS}
N 2680 -60 2680 70 {lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} 2780 100 0 0 {name=M2s3 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 100 0 0 {name=l100 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2800 100 2 0 {name=l101 sig_type=std_logic lab=VSS}
N 2800 -60 2800 70 {lab=OUTP}
T {return the gm2 mirror current} 2640 220 0 0 0.15 0.15 {}
N 2680 130 2680 180 {lab=VSS}
N 2800 130 2800 180 {lab=VSS}
N 2680 180 2800 180 {lab=VSS}
C {lab_pin.sym} 2680 180 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {offset servo: a 4 nA transconductor on the outputs integrating on Cs} 3000 -340 0 0 0.35 0.35 {}
N 3200 -240 3380 -240 {lab=VDD}
N 3380 -240 3500 -240 {lab=VDD}
N 3500 -240 3680 -240 {lab=VDD}
C {lab_pin.sym} 3200 -240 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3220 -140 0 1 {name=M4c W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3200 -140 0 0 {name=l104 sig_type=std_logic lab=VDD}
N 3200 -170 3200 -240 {lab=VDD}
N 3240 -140 3290 -140 {lab=D4A}
N 3290 -140 3340 -140 {lab=D4A}
N 3200 -110 3200 -100 {lab=D4A}
N 3200 -100 3290 -100 {lab=D4A}
N 3290 -100 3290 -140 {lab=D4A}
N 3200 -100 3200 100 {lab=D4A}
T {W 2 L 4 regular-vt mirrors: 2 mV of offset each, and their pole near 90 kHz stays well above the loop's crossing} 2980 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -140 0 0 {name=M4d W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 -140 2 0 {name=l105 sig_type=std_logic lab=VDD}
N 3380 -170 3380 -240 {lab=VDD}
N 3380 -110 3380 -20 {lab=SERVO}
C {sky130_fd_pr/pfet_01v8.sym} 3520 -140 0 1 {name=M4e W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3500 -140 0 0 {name=l106 sig_type=std_logic lab=VDD}
N 3500 -170 3500 -240 {lab=VDD}
N 3540 -140 3590 -140 {lab=D4B}
N 3590 -140 3640 -140 {lab=D4B}
N 3500 -110 3500 -100 {lab=D4B}
N 3500 -100 3590 -100 {lab=D4B}
N 3590 -100 3590 -140 {lab=D4B}
N 3500 -100 3500 100 {lab=D4B}
T {matched to M4c, M4d} 3520 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3660 -140 0 0 {name=M4f W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3680 -140 2 0 {name=l107 sig_type=std_logic lab=VDD}
N 3680 -170 3680 -240 {lab=VDD}
N 3680 -110 3680 240 {lab=D4C}
N 3680 240 3680 270 {lab=D4C}
N 3680 240 3750 240 {lab=D4C}
N 3750 240 3750 300 {lab=D4C}
N 3720 300 3750 300 {lab=D4C}
N 3750 300 3780 300 {lab=D4C}
C {sky130_fd_pr/nfet_01v8.sym} 3060 150 0 0 {name=M4a2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 150 2 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3180 150 0 0 {name=M4a W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3200 150 2 0 {name=l109 sig_type=std_logic lab=VSS}
N 3020 -60 3020 80 {lab=OUTP}
N 3020 80 3020 150 {lab=OUTP}
N 3020 150 3040 150 {lab=OUTP}
N 3020 80 3160 80 {lab=OUTP}
N 3160 80 3160 150 {lab=OUTP}
N 3080 120 3080 100 {lab=D4A}
N 3080 100 3200 100 {lab=D4A}
N 3200 100 3200 120 {lab=D4A}
T {two W 1 L 1 units a side, ABBA with M4b between dummies; 2 um2 a side adds about 10 fF to each output} 2980 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3420 150 0 1 {name=M4b W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3400 150 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3540 150 0 1 {name=M4b2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 150 0 0 {name=l111 sig_type=std_logic lab=VSS}
N 3600 -80 3600 80 {lab=OUTN}
N 3600 80 3600 150 {lab=OUTN}
N 3600 150 3560 150 {lab=OUTN}
N 3600 80 3440 80 {lab=OUTN}
N 3440 80 3440 150 {lab=OUTN}
N 3400 120 3400 100 {lab=D4B}
N 3400 100 3500 100 {lab=D4B}
N 3500 100 3520 100 {lab=D4B}
N 3520 100 3520 120 {lab=D4B}
N 3080 180 3080 220 {lab=T4}
N 3200 180 3200 220 {lab=T4}
N 3400 180 3400 220 {lab=T4}
N 3520 180 3520 220 {lab=T4}
N 3080 220 3200 220 {lab=T4}
N 3200 220 3300 220 {lab=T4}
N 3300 220 3400 220 {lab=T4}
N 3400 220 3480 220 {lab=T4}
N 3480 220 3520 220 {lab=T4}
N 3480 220 3480 250 {lab=T4}
N 3300 220 3300 250 {lab=T4}
C {sky130_fd_pr/nfet_01v8.sym} 3280 280 0 0 {name=M4t W=0.42 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 280 0 0 {name=l112 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3300 280 2 0 {name=l113 sig_type=std_logic lab=VSS}
N 3300 310 3300 340 {lab=T5}
C {sky130_fd_pr/nfet_01v8.sym} 3280 370 0 0 {name=M4t2 W=0.42 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 370 0 0 {name=l114 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3300 370 2 0 {name=l115 sig_type=std_logic lab=VSS}
T {two W 0.42 L 12 in series copy NB at about 4 nA; the tail over Cs sets the loop's crossing} 3340 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 300 0 1 {name=M4g W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3680 300 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3800 300 0 0 {name=M4h W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 300 2 0 {name=l117 sig_type=std_logic lab=VSS}
T {W 1 L 8 mirror: 1 mV of offset, and a pole it shares with half the signal only} 3700 360 0 0 0.15 0.15 {}
N 3300 400 3300 440 {lab=VSS}
N 3680 330 3680 440 {lab=VSS}
N 3820 330 3820 440 {lab=VSS}
N 3300 440 3480 440 {lab=VSS}
N 3480 440 3680 440 {lab=VSS}
N 3680 440 3820 440 {lab=VSS}
C {lab_pin.sym} 3300 440 0 0 {name=l118 sig_type=std_logic lab=VSS}
N 3380 -20 3900 -20 {lab=SERVO}
N 3900 -20 3960 -20 {lab=SERVO}
N 3900 -20 3900 200 {lab=SERVO}
N 3900 200 3820 200 {lab=SERVO}
N 3820 200 3820 270 {lab=SERVO}
N 3960 -20 4080 -20 {lab=SERVO}
N 4080 -20 4080 20 {lab=SERVO}
N 4080 -20 4160 -20 {lab=SERVO}
C {lab_pin.sym} 4160 -20 2 0 {name=l119 sig_type=std_logic lab=SERVO}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3960 60 0 0 {name=Cs model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 3960 -20 3960 0 {lab=SERVO}
N 3960 0 3960 30 {lab=SERVO}
N 3960 0 4000 0 {lab=SERVO}
N 4000 0 4000 100 {lab=SERVO}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 130 0 0 {name=Cs2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 160 0 0 {name=l128 sig_type=std_logic lab=VB}
C {lab_pin.sym} 3960 90 0 0 {name=l120 sig_type=std_logic lab=VB}
T {two 30 x 30 units, 3.7 pF to VB: the servo starts from zero correction while VB comes up at enable} 4040 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4060 50 0 0 {name=Mpd6 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4040 50 0 0 {name=l121 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 4080 50 2 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4080 80 2 0 {name=l123 sig_type=std_logic lab=VSS}
T {held at VSS with VB while off, so Cs holds no charge at enable} 4100 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3460 280 0 0 {name=M4w W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3440 280 0 0 {name=l129 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 3480 280 2 0 {name=l130 sig_type=std_logic lab=VSS}
N 3480 310 3480 340 {lab=T6}
C {sky130_fd_pr/nfet_01v8.sym} 3460 370 0 0 {name=M4s W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3440 370 0 0 {name=l131 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3480 370 2 0 {name=l132 sig_type=std_logic lab=VSS}
N 3480 400 3480 440 {lab=VSS}
T {about 12 nA more tail while BOOST is high, so the servo settles within the detector's preset} 3500 480 0 0 0.15 0.15 {}
T {enable boost of the servo tail} 4200 -340 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 4260 -140 0 0 {name=Mpd7 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4240 -140 0 0 {name=l133 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4280 -140 2 0 {name=l134 sig_type=std_logic lab=VDD}
N 4280 -170 4280 -240 {lab=VDD}
C {lab_pin.sym} 4280 -240 2 0 {name=l135 sig_type=std_logic lab=VDD}
T {BOOST at VDD while off} 4300 -200 0 0 0.15 0.15 {}
N 4280 -110 4280 80 {lab=BOOST}
N 4280 80 4280 230 {lab=BOOST}
N 4280 80 4360 80 {lab=BOOST}
N 4360 80 4360 110 {lab=BOOST}
N 4200 80 4280 80 {lab=BOOST}
C {lab_pin.sym} 4200 80 0 0 {name=l136 sig_type=std_logic lab=BOOST}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4360 140 0 0 {name=Cb model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 4360 170 0 0 {name=l137 sig_type=std_logic lab=VSS}
T {0.7 pF emptied by 25 nA: the boost ends about 35 us after EN at tt} 4380 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4260 260 0 0 {name=M4k W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4240 260 0 0 {name=l138 sig_type=std_logic lab=NB}
C {lab_pin.sym} 4280 260 2 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4280 290 2 0 {name=l140 sig_type=std_logic lab=VSS}
