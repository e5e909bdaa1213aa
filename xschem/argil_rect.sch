v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -140 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -140 600 0 1 {name=p2 lab=VSS}
C {ipin.sym} 1160 320 0 0 {name=p3 lab=INP}
C {ipin.sym} 2840 320 0 1 {name=p4 lab=INN}
C {iopin.sym} 4290 280 0 1 {name=p5 lab=IPK}
C {iopin.sym} 5500 250 0 0 {name=p6 lab=ISL}
C {iopin.sym} 420 130 0 1 {name=p7 lab=IB}
C {ipin.sym} -140 300 0 0 {name=p8 lab=ENB}
C {ipin.sym} 190 400 0 0 {name=p9 lab=PRE}
T {local enable and preset} -40 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 520 0 0 {name=Mi1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 60 612 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 70 0 0 {name=Mi2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 60 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 520 0 0 {name=Mi3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 260 612 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 70 0 0 {name=Mi4 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 260 -28 0 0 0.15 0.15 {}
C {lab_pin.sym} 160 300 0 1 {name=l1 sig_type=std_logic lab=EN}
C {lab_pin.sym} 360 400 0 1 {name=l2 sig_type=std_logic lab=PREB}
T {bias mirror} 420 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 70 0 1 {name=Mb W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {50 nA reference diode, the PMOS unit} 580 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 70 0 0 {name=Mpd1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 70 0 0 {name=l3 sig_type=std_logic lab=EN}
T {power-down} 440 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 70 0 0 {name=Mb2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {100 nA into the NMOS reference with XMb3} 740 -42 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 70 0 0 {name=Mb3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {second unit, so the tail carries 600 nA} 920 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=Mnb W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NMOS reference diode, the tail unit} 780 612 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 520 0 0 {name=Mpd2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 520 0 0 {name=l4 sig_type=std_logic lab=ENB}
T {power-down} 960 626 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 400 0 1 {name=l5 sig_type=std_logic lab=NB}
T {input stage, resistor-degenerated, DC-blocked} 1160 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 320 3 0 {name=Ci1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {53 fF, inside the VGA node budget} 1180 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1640 90 0 0 {name=R1 L=1080 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 90 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {1 Mohm load, 300 mV drop} 1656 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 320 0 0 {name=M1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 320 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {small gate against the 53 fF divider} 1566 262 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2360 90 0 1 {name=R2 L=1080 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2380 90 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {matched to XR1} 2290 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 320 0 1 {name=M2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 320 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {matched to XM1} 2380 262 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2750 320 1 0 {name=Ci2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {matched to XCi1} 2720 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 420 0 1 {name=R5 L=880 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1580 420 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 420 0 0 {name=R3 L=880 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 420 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {source, two units in parallel:} 1280 612 0 0 0.15 0.15 {}
T {0.4 Mohm against 1/gm of about 0.1 Mohm,} 1280 626 0 0 0.15 0.15 {}
T {sets the gain that centres the knee at every corner} 1280 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2440 420 0 0 {name=R6 L=880 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2420 420 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 420 0 1 {name=R4 L=880 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2720 420 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {matched to XR5 and XR3} 2420 612 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 520 0 1 {name=Mt1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {six tail units, 600 nA} 1640 612 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 520 0 0 {name=Mt2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 520 0 1 {name=Mt3 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2040 520 0 0 {name=Mt4 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 520 0 1 {name=Mt5 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2320 520 0 0 {name=Mt6 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gate bias: each output feeds its own gate through a pseudo-resistor, so the stage holds its own common mode and its offset stays near unity gain} 1160 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 120 1 0 {name=Mf1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 140 3 0 {name=l14 sig_type=std_logic lab=VDD}
T {back-to-back diodes, tens of Gohm} 1180 84 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 120 3 1 {name=Mf2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 140 3 0 {name=l15 sig_type=std_logic lab=VDD}
T {second half of the pseudo-resistor} 1400 62 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 220 1 0 {name=Mh1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 200 1 0 {name=l16 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 1420 240 3 0 {name=l17 sig_type=std_logic lab=VDD}
T {holds the gate at its operating point during preset} 1330 328 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 220 3 1 {name=Mh2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 200 1 0 {name=l18 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 2580 240 3 0 {name=l19 sig_type=std_logic lab=VDD}
T {matched to XMh1} 2560 328 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 120 1 0 {name=Mf4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 140 3 0 {name=l20 sig_type=std_logic lab=VDD}
T {matched to XMf2} 2470 62 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2660 120 3 1 {name=Mf3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 140 3 0 {name=l21 sig_type=std_logic lab=VDD}
T {matched to XMf1} 2700 84 0 0 0.15 0.15 {}
C {lab_wire.sym} 1480 320 0 0 {name=l22 sig_type=std_logic lab=GP}
C {lab_wire.sym} 2520 320 0 0 {name=l23 sig_type=std_logic lab=GN}
C {lab_wire.sym} 1400 140 0 0 {name=l24 sig_type=std_logic lab=F1}
C {lab_wire.sym} 2580 140 0 0 {name=l25 sig_type=std_logic lab=F2}
C {lab_wire.sym} 1600 140 0 0 {name=l26 sig_type=std_logic lab=ON}
C {lab_wire.sym} 2400 140 0 0 {name=l27 sig_type=std_logic lab=OP}
C {lab_wire.sym} 1610 470 0 0 {name=l28 sig_type=std_logic lab=T}
C {lab_wire.sym} 1720 520 0 0 {name=l29 sig_type=std_logic lab=NB}
C {lab_wire.sym} 2000 520 0 0 {name=l30 sig_type=std_logic lab=NB}
C {lab_wire.sym} 2280 520 0 0 {name=l31 sig_type=std_logic lab=NB}
T {coupling into the rectifier: the stage's signal current flows into a low-impedance node, the resistors carry only DC} 2540 -190 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2980 130 0 0 {name=Cc1 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
T {3.9 pF, 0.4 Mohm at 100 kHz against the 1 Mohm load} 2700 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3420 130 0 0 {name=Cc2 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
T {matched to XCc1} 3300 146 0 0 0.15 0.15 {}
T {class-B cell on X1: the amplifier steers a positive half-wave through XMp1 and a negative one through XMn1} 2960 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 70 0 1 {name=Ml1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {two load units, 100 nA,} 3140 -42 0 0 0.15 0.15 {}
T {slews the gates across the dead zone in 1 us} 3140 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3260 70 0 0 {name=Ml2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 3220 70 0 0 {name=l32 sig_type=std_logic lab=IB}
C {lab_wire.sym} 3130 130 0 0 {name=l33 sig_type=std_logic lab=G1}
C {sky130_fd_pr/nfet_01v8.sym} 3080 520 0 0 {name=Ma1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {common-source amplifier, its vgs sets X1 near 0.55 V} 3060 612 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 230 0 1 {name=Mn1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 230 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {small gate keeps the dead-zone crossing short} 3106 226 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 350 0 1 {name=Mp1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt with its well on X1, so the stack fits 1.62 V} 3106 346 0 0 0.15 0.15 {}
C {lab_wire.sym} 3020 290 0 0 {name=l35 sig_type=std_logic lab=X1}
C {sky130_fd_pr/nfet_01v8.sym} 3040 440 1 0 {name=Ms1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3040 420 1 0 {name=l36 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 3040 460 3 0 {name=l37 sig_type=std_logic lab=VSS}
T {preset: X1 on G1 turns XMa1 into a diode,} 3106 446 0 0 0.15 0.15 {}
T {both rectifying devices off, XCc1 charges past them} 3106 460 0 0 0.15 0.15 {}
T {class-B cell on X2, matched to the cell on X1} 3420 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3620 70 0 1 {name=Ml3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matched to XMl1} 3580 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 70 0 0 {name=Ml4 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 3660 70 0 0 {name=l38 sig_type=std_logic lab=IB}
C {lab_wire.sym} 3570 130 0 0 {name=l39 sig_type=std_logic lab=G2}
C {sky130_fd_pr/nfet_01v8.sym} 3520 520 0 0 {name=Ma2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to XMa1} 3500 612 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 230 0 1 {name=Mn2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3500 230 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {matched to XMn1} 3546 226 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3520 350 0 1 {name=Mp2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched to XMp1} 3546 346 0 0 0.15 0.15 {}
C {lab_wire.sym} 3460 290 0 0 {name=l41 sig_type=std_logic lab=X2}
C {sky130_fd_pr/nfet_01v8.sym} 3480 440 1 0 {name=Ms2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 420 1 0 {name=l42 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 3480 460 3 0 {name=l43 sig_type=std_logic lab=VSS}
T {matched to XMs1} 3546 446 0 0 0.15 0.15 {}
T {magnitude: both cells' negative half-waves meet in the PMOS diode PG, the positive ones in the NMOS diode DN, folded up through DC} 3840 -100 0 0 0.3 0.3 {}
T {every unit W 2, L 2, regular threshold, for matching at nA; IPK takes half of each branch, ISL all of it} 3840 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3880 70 0 0 {name=Mdp1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {diode, four units} 3860 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 70 0 0 {name=Mdp2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4120 70 0 0 {name=Mdp3 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4360 70 0 0 {name=Mo1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {detector copy, two units} 4340 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 70 0 0 {name=Mo3 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {slicer copy, four units} 4580 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4720 70 0 0 {name=Mo4 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5080 70 0 0 {name=Mdc W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {fold diode, one unit} 5060 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 70 0 0 {name=Mo2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {detector copy} 5180 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5320 70 0 0 {name=Mo5 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {slicer copy, two units} 5300 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5440 70 0 0 {name=Mo6 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3880 520 0 0 {name=Mdn1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode, four units} 3860 612 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 520 0 0 {name=Mdn2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4120 520 0 0 {name=Mdn3 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5600 520 0 1 {name=Mcn W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of the positive half-waves into the fold} 5560 612 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4240 70 0 0 {name=Mdp4 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4480 70 0 0 {name=Mo1b W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4840 70 0 0 {name=Mo3b W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4960 70 0 0 {name=Mo4b W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4240 520 0 0 {name=Mdn4 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5680 520 0 0 {name=Mcn2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 3700 170 0 0 {name=l44 sig_type=std_logic lab=PG}
C {lab_wire.sym} 3700 410 0 0 {name=l45 sig_type=std_logic lab=DN}
C {lab_wire.sym} 5500 210 0 0 {name=l46 sig_type=std_logic lab=DC}
T {estimated wire loads, removed once the block is drawn} 5820 -100 0 0 0.3 0.3 {}
C {capa.sym} 5860 540 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 5860 510 1 0 {name=l47 sig_type=std_logic lab=INP}
C {capa.sym} 5960 540 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 5960 510 1 0 {name=l48 sig_type=std_logic lab=INN}
C {capa.sym} 6060 540 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 6060 510 1 0 {name=l49 sig_type=std_logic lab=IPK}
C {capa.sym} 6160 540 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 6160 510 1 0 {name=l50 sig_type=std_logic lab=ISL}
C {capa.sym} 6260 540 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 6260 510 1 0 {name=l51 sig_type=std_logic lab=IB}
C {capa.sym} 6360 540 0 0 {name=Cw6 m=1 value=5f}
C {lab_pin.sym} 6360 510 1 0 {name=l52 sig_type=std_logic lab=ENB}
C {capa.sym} 6460 540 0 0 {name=Cw7 m=1 value=5f}
C {lab_pin.sym} 6460 510 1 0 {name=l53 sig_type=std_logic lab=PRE}
N -140 0 100 0 {}
N 100 0 300 0 {}
N 300 0 480 0 {}
N 480 0 640 0 {}
N 640 0 820 0 {}
N 820 0 980 0 {}
N 980 0 2000 0 {}
N 2000 0 3160 0 {}
N 3160 0 3280 0 {}
N 3280 0 3600 0 {}
N 3600 0 3720 0 {}
N 3720 0 3900 0 {}
N 3900 0 4020 0 {}
N 4020 0 4140 0 {}
N 4140 0 4260 0 {}
N 4260 0 4380 0 {}
N 4380 0 4500 0 {}
N 4500 0 4620 0 {}
N 4620 0 4740 0 {}
N 4740 0 4860 0 {}
N 4860 0 4980 0 {}
N 4980 0 5100 0 {}
N 5100 0 5220 0 {}
N 5220 0 5340 0 {}
N 5340 0 5460 0 {}
N -140 600 100 600 {}
N 100 600 300 600 {}
N 300 600 820 600 {}
N 820 600 1000 600 {}
N 1000 600 1660 600 {}
N 1660 600 1780 600 {}
N 1780 600 1940 600 {}
N 1940 600 2060 600 {}
N 2060 600 2220 600 {}
N 2220 600 2340 600 {}
N 2340 600 3100 600 {}
N 3100 600 3540 600 {}
N 3540 600 3900 600 {}
N 3900 600 4020 600 {}
N 4020 600 4140 600 {}
N 4140 600 4260 600 {}
N 4260 600 5580 600 {}
N 5580 600 5700 600 {}
N 5700 600 5860 600 {}
N 5860 600 5960 600 {}
N 5960 600 6060 600 {}
N 6060 600 6160 600 {}
N 6160 600 6260 600 {}
N 6260 600 6360 600 {}
N 6360 600 6460 600 {}
N 100 0 100 40 {}
N 100 40 100 70 {}
N 100 520 100 550 {}
N 100 550 100 600 {}
N 300 0 300 40 {}
N 300 40 300 70 {}
N 300 520 300 550 {}
N 300 550 300 600 {}
N -140 300 60 300 {}
N 60 70 60 300 {}
N 60 300 60 520 {}
N 100 100 100 300 {}
N 100 300 100 490 {}
N 100 300 160 300 {}
N 190 400 260 400 {}
N 260 70 260 400 {}
N 260 400 260 520 {}
N 300 100 300 400 {}
N 300 400 300 490 {}
N 300 400 360 400 {}
N 480 0 480 40 {}
N 480 40 480 70 {}
N 640 0 640 40 {}
N 640 40 640 70 {}
N 820 0 820 40 {}
N 820 40 820 70 {}
N 980 0 980 40 {}
N 980 40 980 70 {}
N 420 130 480 130 {}
N 480 100 480 130 {}
N 480 130 640 130 {}
N 640 100 640 130 {}
N 640 130 720 130 {}
N 680 70 720 70 {}
N 720 70 780 70 {}
N 720 70 720 130 {}
N 720 130 940 130 {}
N 940 70 940 130 {}
N 820 100 820 200 {}
N 980 100 980 200 {}
N 820 200 980 200 {}
N 820 200 820 400 {}
N 820 400 820 450 {}
N 820 450 820 490 {}
N 780 520 780 450 {}
N 780 450 820 450 {}
N 820 520 820 550 {}
N 820 550 820 600 {}
N 820 400 1000 400 {}
N 1000 400 1000 490 {}
N 1000 400 1060 400 {}
N 1000 520 1000 550 {}
N 1000 550 1000 600 {}
N 1160 320 1220 320 {}
N 1280 320 1310 320 {}
N 1310 100 1340 100 {}
N 1310 100 1310 140 {}
N 1310 140 1310 240 {}
N 1310 240 1310 320 {}
N 1310 320 1520 320 {}
N 1370 140 1470 140 {}
N 1470 100 1500 100 {}
N 1470 100 1470 140 {}
N 1310 240 1390 240 {}
N 1450 240 1530 240 {}
N 1530 140 1530 240 {}
N 1530 140 1560 140 {}
N 1560 140 1640 140 {}
N 1640 120 1640 140 {}
N 1560 20 1560 140 {}
N 1560 140 1560 290 {}
N 1640 60 2000 60 {}
N 2000 60 2360 60 {}
N 2000 0 2000 60 {}
N 1560 350 1560 370 {}
N 1560 370 1560 390 {}
N 1300 370 1560 370 {}
N 1300 370 1300 390 {}
N 1300 450 1300 470 {}
N 1300 470 1560 470 {}
N 1560 450 1560 470 {}
N 2360 120 2360 140 {}
N 2360 140 2440 140 {}
N 2440 40 2440 140 {}
N 2440 140 2440 290 {}
N 2440 140 2470 140 {}
N 2500 100 2530 100 {}
N 2530 100 2530 140 {}
N 2660 100 2690 100 {}
N 2530 140 2630 140 {}
N 2470 140 2470 240 {}
N 2470 240 2550 240 {}
N 2610 240 2690 240 {}
N 2690 100 2690 140 {}
N 2690 140 2690 240 {}
N 2690 240 2690 320 {}
N 2480 320 2690 320 {}
N 2690 320 2720 320 {}
N 2780 320 2840 320 {}
N 2440 350 2440 370 {}
N 2440 370 2440 390 {}
N 2440 370 2700 370 {}
N 2700 370 2700 390 {}
N 2440 450 2440 470 {}
N 2700 450 2700 470 {}
N 2440 470 2700 470 {}
N 1560 470 1660 470 {}
N 1660 470 1780 470 {}
N 1780 470 1940 470 {}
N 1940 470 2060 470 {}
N 2060 470 2220 470 {}
N 2220 470 2340 470 {}
N 2340 470 2440 470 {}
N 1660 470 1660 490 {}
N 1780 470 1780 490 {}
N 1940 470 1940 490 {}
N 2060 470 2060 490 {}
N 2220 470 2220 490 {}
N 2340 470 2340 490 {}
N 1700 520 1720 520 {}
N 1720 520 1740 520 {}
N 1980 520 2000 520 {}
N 2000 520 2020 520 {}
N 2260 520 2280 520 {}
N 2280 520 2300 520 {}
N 1660 520 1660 550 {}
N 1660 550 1660 600 {}
N 1780 520 1780 550 {}
N 1780 550 1780 600 {}
N 1940 520 1940 550 {}
N 1940 550 1940 600 {}
N 2060 520 2060 550 {}
N 2060 550 2060 600 {}
N 2220 520 2220 550 {}
N 2220 550 2220 600 {}
N 2340 520 2340 550 {}
N 2340 550 2340 600 {}
N 2440 40 2980 40 {}
N 2980 40 2980 100 {}
N 1560 20 3420 20 {}
N 3420 20 3420 100 {}
N 2980 160 2980 290 {}
N 2980 290 2980 460 {}
N 2980 460 2980 520 {}
N 3060 260 3060 290 {}
N 3060 290 3060 320 {}
N 2980 290 3060 290 {}
N 3060 320 3060 350 {}
N 2980 460 3010 460 {}
N 3070 460 3100 460 {}
N 2980 520 3060 520 {}
N 3100 520 3100 550 {}
N 3100 550 3100 600 {}
N 3100 130 3100 230 {}
N 3100 230 3100 350 {}
N 3100 350 3100 460 {}
N 3100 460 3100 490 {}
N 3160 0 3160 40 {}
N 3160 40 3160 70 {}
N 3280 0 3280 40 {}
N 3280 40 3280 70 {}
N 3200 70 3220 70 {}
N 3220 70 3240 70 {}
N 3160 100 3160 130 {}
N 3280 100 3280 130 {}
N 3100 130 3160 130 {}
N 3160 130 3280 130 {}
N 3060 170 3060 200 {}
N 3060 170 3500 170 {}
N 3060 380 3060 410 {}
N 3060 410 3500 410 {}
N 3420 160 3420 290 {}
N 3420 290 3420 460 {}
N 3420 460 3420 520 {}
N 3500 260 3500 290 {}
N 3500 290 3500 320 {}
N 3420 290 3500 290 {}
N 3500 320 3500 350 {}
N 3420 460 3450 460 {}
N 3510 460 3540 460 {}
N 3420 520 3500 520 {}
N 3540 520 3540 550 {}
N 3540 550 3540 600 {}
N 3540 130 3540 230 {}
N 3540 230 3540 350 {}
N 3540 350 3540 460 {}
N 3540 460 3540 490 {}
N 3600 0 3600 40 {}
N 3600 40 3600 70 {}
N 3720 0 3720 40 {}
N 3720 40 3720 70 {}
N 3640 70 3660 70 {}
N 3660 70 3680 70 {}
N 3600 100 3600 130 {}
N 3720 100 3720 130 {}
N 3540 130 3600 130 {}
N 3600 130 3720 130 {}
N 3500 170 3500 200 {}
N 3500 380 3500 410 {}
N 3500 170 3860 170 {}
N 3860 170 3900 170 {}
N 3900 170 3980 170 {}
N 3980 170 4020 170 {}
N 4020 170 4100 170 {}
N 4100 170 4140 170 {}
N 4140 170 4220 170 {}
N 4220 170 4260 170 {}
N 4260 170 4340 170 {}
N 4340 170 4460 170 {}
N 4460 170 4580 170 {}
N 4580 170 4700 170 {}
N 4700 170 4820 170 {}
N 4820 170 4940 170 {}
N 3900 0 3900 40 {}
N 3900 40 3900 70 {}
N 4020 0 4020 40 {}
N 4020 40 4020 70 {}
N 4140 0 4140 40 {}
N 4140 40 4140 70 {}
N 4260 0 4260 40 {}
N 4260 40 4260 70 {}
N 4380 0 4380 40 {}
N 4380 40 4380 70 {}
N 4500 0 4500 40 {}
N 4500 40 4500 70 {}
N 4620 0 4620 40 {}
N 4620 40 4620 70 {}
N 4740 0 4740 40 {}
N 4740 40 4740 70 {}
N 4860 0 4860 40 {}
N 4860 40 4860 70 {}
N 4980 0 4980 40 {}
N 4980 40 4980 70 {}
N 5100 0 5100 40 {}
N 5100 40 5100 70 {}
N 5220 0 5220 40 {}
N 5220 40 5220 70 {}
N 5340 0 5340 40 {}
N 5340 40 5340 70 {}
N 5460 0 5460 40 {}
N 5460 40 5460 70 {}
N 3860 70 3860 170 {}
N 3900 100 3900 170 {}
N 3980 70 3980 170 {}
N 4020 100 4020 170 {}
N 4100 70 4100 170 {}
N 4140 100 4140 170 {}
N 4220 70 4220 170 {}
N 4260 100 4260 170 {}
N 4340 70 4340 170 {}
N 4460 70 4460 170 {}
N 4580 70 4580 170 {}
N 4700 70 4700 170 {}
N 4820 70 4820 170 {}
N 4940 70 4940 170 {}
N 4380 100 4380 280 {}
N 4500 100 4500 280 {}
N 4290 280 4380 280 {}
N 4380 280 4500 280 {}
N 4500 280 5220 280 {}
N 5220 100 5220 280 {}
N 4620 100 4620 250 {}
N 4740 100 4740 250 {}
N 4860 100 4860 250 {}
N 4980 100 4980 250 {}
N 5340 100 5340 250 {}
N 5460 100 5460 250 {}
N 4620 250 4740 250 {}
N 4740 250 4860 250 {}
N 4860 250 4980 250 {}
N 4980 250 5340 250 {}
N 5340 250 5460 250 {}
N 5460 250 5500 250 {}
N 5060 70 5060 210 {}
N 5100 100 5100 210 {}
N 5180 70 5180 210 {}
N 5300 70 5300 210 {}
N 5420 70 5420 210 {}
N 5060 210 5100 210 {}
N 5100 210 5180 210 {}
N 5180 210 5300 210 {}
N 5300 210 5420 210 {}
N 5420 210 5580 210 {}
N 5580 210 5700 210 {}
N 5580 210 5580 490 {}
N 5700 210 5700 490 {}
N 3500 410 3860 410 {}
N 3860 410 3900 410 {}
N 3900 410 3980 410 {}
N 3980 410 4020 410 {}
N 4020 410 4100 410 {}
N 4100 410 4140 410 {}
N 4140 410 4220 410 {}
N 4220 410 4260 410 {}
N 4260 410 5640 410 {}
N 3860 410 3860 520 {}
N 3900 410 3900 490 {}
N 3980 410 3980 520 {}
N 4020 410 4020 490 {}
N 4100 410 4100 520 {}
N 4140 410 4140 490 {}
N 4220 410 4220 520 {}
N 4260 410 4260 490 {}
N 3900 520 3900 550 {}
N 3900 550 3900 600 {}
N 4020 520 4020 550 {}
N 4020 550 4020 600 {}
N 4140 520 4140 550 {}
N 4140 550 4140 600 {}
N 4260 520 4260 550 {}
N 4260 550 4260 600 {}
N 5620 520 5640 520 {}
N 5640 520 5660 520 {}
N 5640 410 5640 520 {}
N 5580 520 5580 550 {}
N 5580 550 5580 600 {}
N 5700 520 5700 550 {}
N 5700 550 5700 600 {}
N 5860 570 5860 600 {}
N 5960 570 5960 600 {}
N 6060 570 6060 600 {}
N 6160 570 6160 600 {}
N 6260 570 6260 600 {}
N 6360 570 6360 600 {}
N 6460 570 6460 600 {}
