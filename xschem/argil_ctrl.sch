v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -140 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -140 500 0 1 {name=p2 lab=VSS}
C {iopin.sym} 920 250 0 1 {name=p3 lab=IENV}
C {iopin.sym} 5240 150 0 0 {name=p4 lab=IGAIN}
C {opin.sym} 5240 350 0 0 {name=p5 lab=CLAMP}
C {iopin.sym} 220 130 0 1 {name=p6 lab=IB}
C {ipin.sym} -140 250 0 0 {name=p7 lab=ENB}
T {local enable} -40 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 420 0 0 {name=Mi1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 60 512 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 80 70 0 0 {name=Mi2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 60 -28 0 0 0.15 0.15 {}
C {lab_pin.sym} 160 250 0 1 {name=l1 sig_type=std_logic lab=EN}
T {bias mirror} 220 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 70 0 1 {name=Mb W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {50 nA reference diode} 400 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 70 0 0 {name=Mpd1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 70 0 0 {name=l2 sig_type=std_logic lab=EN}
T {power-down} 240 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 70 0 0 {name=Mb2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {50 nA into the NMOS reference} 580 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=Mnb W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NMOS reference diode} 580 512 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 420 0 0 {name=Mpd2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 420 0 0 {name=l3 sig_type=std_logic lab=ENB}
T {power-down} 760 512 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 300 0 1 {name=l4 sig_type=std_logic lab=NB}
T {log of the envelope, made stiff by a follower loop} 840 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 70 0 1 {name=ML W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {log diode, same unit as the knee reference} 820 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 250 0 0 {name=Mh W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 250 0 1 {name=l5 sig_type=std_logic lab=VDD}
T {follower carries the resistor current, not the log diode} 1146 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 70 0 0 {name=Mhs W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 70 0 0 {name=l6 sig_type=std_logic lab=IB}
T {50 nA follower bias} 1100 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 70 0 0 {name=Mpd3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 70 0 0 {name=l7 sig_type=std_logic lab=EN}
T {power-down} 1260 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 70 0 0 {name=Mpd8 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 70 0 0 {name=l51 sig_type=std_logic lab=EN}
T {power-down: IENV to VDD,} 690 120 0 0 0.15 0.15 {}
T {so the log follower is off} 690 136 0 0 0.15 0.15 {}
N 920 0 920 40 {}
N 920 40 920 70 {}
N 920 100 920 250 {}
C {lab_wire.sym} 1220 160 0 0 {name=l8 sig_type=std_logic lab=GL}
T {knee reference} 2100 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 70 0 0 {name=ME W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {log of I_E, the envelope where the clamp lets go} 2120 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 420 0 0 {name=MEs W=0.6 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 420 0 0 {name=l9 sig_type=std_logic lab=NB}
T {I_E about 30 nA, the clamp lets go near IENV = 28 nA} 2140 512 0 0 0.15 0.15 {}
C {lab_wire.sym} 1800 270 0 0 {name=l10 sig_type=std_logic lab=VE}
T {inverting amplifier, alpha = R2/R1 = 7} 1340 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 250 1 1 {name=R1 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 270 3 0 {name=l11 sig_type=std_logic lab=VSS}
T {0.93 Mohm, the follower bias carries its current} 1316 118 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1790 340 1 0 {name=R2 L=7000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1790 320 1 0 {name=l12 sig_type=std_logic lab=VSS}
T {6.5 Mohm, same width so the ratio holds over process} 1700 526 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 430 3 0 {name=Cf model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {0.1 pF across R2 cancels the lag of its own capacitance, keeps the loop stable with no envelope} 1700 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1590 420 0 0 {name=Mot W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 420 0 0 {name=l13 sig_type=std_logic lab=NB}
T {100 nA first stage, sets the controller pole near 1 us} 1500 512 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=Moa W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 250 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {inverting input} 1526 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 250 0 1 {name=Mob W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 250 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {non-inverting input on the knee reference} 1706 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 70 0 1 {name=Moc W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror diode} 1480 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 70 0 0 {name=Mod W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror output} 1660 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 70 0 0 {name=Mo2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {second stage} 1980 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 420 0 0 {name=Mo3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 420 0 0 {name=l16 sig_type=std_logic lab=NB}
T {100 nA second-stage load, drives R2} 1960 512 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 190 0 0 {name=Cm model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {0.13 pF Miller compensation} 1906 228 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 70 0 0 {name=Mpd4 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l17 sig_type=std_logic lab=EN}
T {power-down} 1820 -28 0 0 0.15 0.15 {}
C {lab_wire.sym} 1410 250 0 0 {name=l18 sig_type=std_logic lab=N}
C {lab_wire.sym} 1550 160 0 0 {name=l19 sig_type=std_logic lab=A1}
C {lab_wire.sym} 1560 310 0 0 {name=l20 sig_type=std_logic lab=AT}
C {lab_wire.sym} 1760 130 0 0 {name=l21 sig_type=std_logic lab=A2}
C {lab_wire.sym} 2260 250 0 0 {name=l22 sig_type=std_logic lab=OUT}
T {hard minimum of i_gain: the exponentiating gate takes the higher of OS and VM} 2300 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 420 0 0 {name=Mkt W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 420 0 0 {name=l23 sig_type=std_logic lab=NB}
T {20 nA comparator tail} 2580 512 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 250 0 1 {name=Mka W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2760 250 0 1 {name=l24 sig_type=std_logic lab=VM}
C {lab_pin.sym} 2720 250 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {lvt pair, compares the shifted OUT with the clamp gate} 2626 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 250 0 0 {name=Mkb W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 250 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {matched to XMka} 2526 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 70 0 0 {name=Mkc W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror diode} 2680 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 70 0 1 {name=Mkd W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {mirror output} 2480 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 70 0 0 {name=Mpd5 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 70 0 0 {name=l27 sig_type=std_logic lab=EN}
T {clamp asserted while off} 2840 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 420 0 0 {name=Mk1 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 420 0 0 {name=l28 sig_type=std_logic lab=NB}
T {second-stage load, the 5T output stays too high for an inverter} 2980 512 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 70 0 0 {name=Mk2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {second stage} 2980 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3160 420 0 0 {name=Mpd7 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 420 0 0 {name=l29 sig_type=std_logic lab=ENB}
T {power-down} 3140 526 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 420 0 0 {name=Mk3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter} 3280 512 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 70 0 0 {name=Mk4 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverter} 3280 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3440 420 0 0 {name=Mk5 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverter} 3420 512 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3440 70 0 0 {name=Mk6 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverter} 3420 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 80 3 1 {name=Ms1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 40 0 0 {name=l30 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 3900 100 3 0 {name=l31 sig_type=std_logic lab=VDD}
T {passes OS when not clamped} 3740 86 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 280 3 1 {name=Ms2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 300 3 0 {name=l32 sig_type=std_logic lab=VDD}
T {passes VM when clamped} 3740 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 220 3 0 {name=Ms1n W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 200 1 0 {name=l33 sig_type=std_logic lab=VSS}
T {NMOS half, the gate sits at 0.5 to 1.4 V} 3700 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 420 3 0 {name=Ms2n W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 400 1 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3860 470 0 0 {name=l35 sig_type=std_logic lab=CLAMP}
T {NMOS half} 3950 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 250 0 0 {name=Mf W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2360 250 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {lvt follower shifts OUT from the lvt log down to the regular exponentiator and leaves it room at 1.62 V} 2300 -42 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 70 0 0 {name=MM W=5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one unit at I_MAX / 8 gives the clamp gate} 3560 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 420 0 0 {name=MMs1 W=1.17 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 420 0 0 {name=l37 sig_type=std_logic lab=NB}
T {60 nA} 3580 512 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3760 420 0 0 {name=MMs2 W=1.17 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 420 0 0 {name=l38 sig_type=std_logic lab=NB}
T {60 nA, so I_MAX = 1 uA} 3740 512 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 420 0 0 {name=Mfs W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 420 0 0 {name=l39 sig_type=std_logic lab=NB}
T {50 nA follower bias, slews the 0.8 pF gate at 60 mV/us} 2320 526 0 0 0.15 0.15 {}
C {lab_wire.sym} 2400 330 0 0 {name=l40 sig_type=std_logic lab=OS}
C {lab_wire.sym} 2640 130 0 0 {name=l41 sig_type=std_logic lab=K1}
C {lab_wire.sym} 2560 160 0 0 {name=l42 sig_type=std_logic lab=K2}
C {lab_wire.sym} 2560 310 0 0 {name=l43 sig_type=std_logic lab=KT}
C {lab_wire.sym} 3120 250 0 0 {name=l44 sig_type=std_logic lab=KZ}
C {lab_wire.sym} 3370 250 0 0 {name=l45 sig_type=std_logic lab=CLAMP}
C {lab_wire.sym} 3520 250 0 0 {name=l46 sig_type=std_logic lab=CLB}
C {lab_wire.sym} 3700 330 0 0 {name=l47 sig_type=std_logic lab=VM}
C {lab_pin.sym} 3820 150 0 0 {name=l48 sig_type=std_logic lab=OS}
C {lab_wire.sym} 3990 270 0 0 {name=l49 sig_type=std_logic lab=MG}
T {exponentiating transistor, regular threshold, eight units} 4000 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4020 70 0 0 {name=Mpd6 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4000 70 0 0 {name=l50 sig_type=std_logic lab=EN}
T {i_gain off while powered down} 4000 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4220 70 0 1 {name=MX1 W=5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W/L 5 in all: the bending law of this bin stays within 10 % from 17 nA to 1 uA} 4180 -42 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 70 0 0 {name=MX2 W=5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {unit} 4300 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 70 0 1 {name=MX3 W=5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {unit} 4460 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4580 70 0 0 {name=MX4 W=5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {unit} 4580 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4780 70 0 1 {name=MX5 W=5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {unit} 4740 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4860 70 0 0 {name=MX6 W=5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {unit} 4860 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5060 70 0 1 {name=MX7 W=5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {unit} 5020 -28 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5140 70 0 0 {name=MX8 W=5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {unit} 5140 -28 0 0 0.15 0.15 {}
N -140 0 100 0 {}
N 100 0 280 0 {}
N 280 0 440 0 {}
N 440 0 620 0 {}
N 620 0 920 0 {}
N 920 0 980 0 {}
N 980 0 1140 0 {}
N 1140 0 1300 0 {}
N 1300 0 1520 0 {}
N 1520 0 1700 0 {}
N 1700 0 1860 0 {}
N 1860 0 2020 0 {}
N 2020 0 2180 0 {}
N 2180 0 2360 0 {}
N 2360 0 2520 0 {}
N 2520 0 2720 0 {}
N 2720 0 2880 0 {}
N 2880 0 3020 0 {}
N 3020 0 3320 0 {}
N 3320 0 3460 0 {}
N 3460 0 3620 0 {}
N 3620 0 4040 0 {}
N 4040 0 4200 0 {}
N 4200 0 4320 0 {}
N 4320 0 4480 0 {}
N 4480 0 4600 0 {}
N 4600 0 4760 0 {}
N 4760 0 4880 0 {}
N 4880 0 5040 0 {}
N 5040 0 5160 0 {}
N -140 500 100 500 {}
N 100 500 620 500 {}
N 620 500 800 500 {}
N 800 500 1140 500 {}
N 1140 500 1610 500 {}
N 1610 500 2020 500 {}
N 2020 500 2180 500 {}
N 2180 500 2360 500 {}
N 2360 500 2620 500 {}
N 2620 500 3020 500 {}
N 3020 500 3180 500 {}
N 3180 500 3320 500 {}
N 3320 500 3460 500 {}
N 3460 500 3620 500 {}
N 3620 500 3780 500 {}
N 100 0 100 40 {}
N 100 40 100 70 {}
N 100 420 100 450 {}
N 100 450 100 500 {}
N -140 250 60 250 {}
N 60 70 60 250 {}
N 60 250 60 420 {}
N 100 100 100 250 {}
N 100 250 100 390 {}
N 100 250 160 250 {}
N 280 0 280 40 {}
N 280 40 280 70 {}
N 440 0 440 40 {}
N 440 40 440 70 {}
N 620 0 620 40 {}
N 620 40 620 70 {}
N 220 130 280 130 {}
N 280 100 280 130 {}
N 280 130 440 130 {}
N 440 100 440 130 {}
N 440 130 520 130 {}
N 480 70 520 70 {}
N 520 70 580 70 {}
N 520 70 520 130 {}
N 620 100 620 300 {}
N 620 300 620 350 {}
N 620 350 620 390 {}
N 580 420 580 350 {}
N 580 350 620 350 {}
N 620 420 620 450 {}
N 620 450 620 500 {}
N 620 300 800 300 {}
N 800 300 800 390 {}
N 800 300 860 300 {}
N 800 420 800 450 {}
N 800 450 800 500 {}
N 980 0 980 40 {}
N 980 40 980 70 {}
N 1140 0 1140 40 {}
N 1140 40 1140 70 {}
N 1300 0 1300 40 {}
N 1300 40 1300 70 {}
N 920 250 980 250 {}
N 980 100 980 250 {}
N 980 250 1100 250 {}
N 1020 70 1040 70 {}
N 1040 70 1040 160 {}
N 1040 160 1140 160 {}
N 1140 100 1140 160 {}
N 1140 160 1140 220 {}
N 1140 160 1300 160 {}
N 1300 100 1300 160 {}
N 1300 160 1300 250 {}
N 1300 250 1330 250 {}
N 1140 280 1140 500 {}
N 1390 250 1440 250 {}
N 1440 250 1480 250 {}
N 1440 250 1440 340 {}
N 1440 340 1740 340 {}
N 1740 340 1760 340 {}
N 1740 340 1740 430 {}
N 1740 430 1850 430 {}
N 1820 340 1960 340 {}
N 1910 430 1960 430 {}
N 1960 340 1960 430 {}
N 1960 340 2020 340 {}
N 1520 0 1520 40 {}
N 1520 40 1520 70 {}
N 1700 0 1700 40 {}
N 1700 40 1700 70 {}
N 1560 70 1600 70 {}
N 1600 70 1660 70 {}
N 1600 70 1600 160 {}
N 1520 160 1600 160 {}
N 1520 100 1520 160 {}
N 1520 160 1520 220 {}
N 1520 280 1520 310 {}
N 1520 310 1610 310 {}
N 1610 310 1700 310 {}
N 1700 280 1700 310 {}
N 1610 310 1610 390 {}
N 1610 420 1610 450 {}
N 1610 450 1610 500 {}
N 1700 100 1700 130 {}
N 1700 130 1700 220 {}
N 1700 130 1860 130 {}
N 1860 0 1860 40 {}
N 1860 40 1860 70 {}
N 1860 100 1860 130 {}
N 1860 130 1900 130 {}
N 1900 130 1960 130 {}
N 1900 130 1900 160 {}
N 1960 130 1960 70 {}
N 1960 70 1980 70 {}
N 1900 220 1900 250 {}
N 1900 250 2020 250 {}
N 2020 0 2020 40 {}
N 2020 40 2020 70 {}
N 2020 100 2020 250 {}
N 2020 250 2020 340 {}
N 2020 340 2020 390 {}
N 2020 420 2020 450 {}
N 2020 450 2020 500 {}
N 1740 250 1760 250 {}
N 1760 250 1760 270 {}
N 1760 270 2180 270 {}
N 2180 0 2180 40 {}
N 2180 40 2180 70 {}
N 2140 70 2140 130 {}
N 2140 130 2180 130 {}
N 2180 100 2180 130 {}
N 2180 130 2180 270 {}
N 2180 270 2180 390 {}
N 2180 420 2180 450 {}
N 2180 450 2180 500 {}
N 2020 250 2320 250 {}
N 2360 0 2360 220 {}
N 2360 280 2360 330 {}
N 2360 330 2360 390 {}
N 2360 420 2360 450 {}
N 2360 450 2360 500 {}
N 2360 330 2460 330 {}
N 2460 330 2460 250 {}
N 2460 250 2480 250 {}
N 2520 0 2520 40 {}
N 2520 40 2520 70 {}
N 2720 0 2720 40 {}
N 2720 40 2720 70 {}
N 2560 70 2620 70 {}
N 2620 70 2680 70 {}
N 2620 70 2620 130 {}
N 2620 130 2720 130 {}
N 2720 100 2720 130 {}
N 2720 130 2720 220 {}
N 2520 100 2520 160 {}
N 2520 160 2520 220 {}
N 2520 160 2880 160 {}
N 2520 280 2520 310 {}
N 2520 310 2620 310 {}
N 2620 310 2720 310 {}
N 2720 280 2720 310 {}
N 2620 310 2620 390 {}
N 2620 420 2620 450 {}
N 2620 450 2620 500 {}
N 2880 0 2880 40 {}
N 2880 40 2880 70 {}
N 2880 100 2880 160 {}
N 2880 160 2960 160 {}
N 2960 160 2960 70 {}
N 2960 70 2980 70 {}
N 3020 0 3020 40 {}
N 3020 40 3020 70 {}
N 3020 100 3020 250 {}
N 3020 250 3020 330 {}
N 3020 330 3020 390 {}
N 3020 420 3020 450 {}
N 3020 450 3020 500 {}
N 3020 330 3180 330 {}
N 3180 330 3180 390 {}
N 3180 420 3180 450 {}
N 3180 450 3180 500 {}
N 3020 250 3280 250 {}
N 3280 70 3280 250 {}
N 3280 250 3280 420 {}
N 3320 0 3320 40 {}
N 3320 40 3320 70 {}
N 3320 100 3320 250 {}
N 3320 250 3320 390 {}
N 3320 420 3320 450 {}
N 3320 450 3320 500 {}
N 3320 250 3420 250 {}
N 3420 70 3420 250 {}
N 3420 250 3420 420 {}
N 3460 0 3460 40 {}
N 3460 40 3460 70 {}
N 3460 100 3460 250 {}
N 3460 250 3460 390 {}
N 3460 420 3460 450 {}
N 3460 450 3460 500 {}
N 3460 250 3900 250 {}
N 3900 240 3900 250 {}
N 3900 250 3900 260 {}
N 3900 60 3900 40 {}
N 3860 40 3900 40 {}
N 3900 440 3900 470 {}
N 3860 470 3900 470 {}
N 3620 0 3620 40 {}
N 3620 40 3620 70 {}
N 3580 70 3580 130 {}
N 3580 130 3620 130 {}
N 3620 100 3620 130 {}
N 3620 130 3620 330 {}
N 3620 330 3620 390 {}
N 3620 420 3620 450 {}
N 3620 450 3620 500 {}
N 3620 330 3780 330 {}
N 3780 330 3780 390 {}
N 3780 420 3780 450 {}
N 3780 450 3780 500 {}
N 3780 330 3870 330 {}
N 3870 300 3870 330 {}
N 3870 330 3870 400 {}
N 3870 100 3870 150 {}
N 3870 150 3870 200 {}
N 3820 150 3870 150 {}
N 3930 100 3930 200 {}
N 3930 200 3930 270 {}
N 3930 270 3930 300 {}
N 3930 300 3930 400 {}
N 3930 270 4040 270 {}
N 4040 0 4040 40 {}
N 4040 40 4040 70 {}
N 4040 100 4040 270 {}
N 4040 270 4260 270 {}
N 4260 270 4540 270 {}
N 4540 270 4820 270 {}
N 4820 270 5100 270 {}
N 4200 0 4200 40 {}
N 4200 40 4200 70 {}
N 4320 0 4320 40 {}
N 4320 40 4320 70 {}
N 4480 0 4480 40 {}
N 4480 40 4480 70 {}
N 4600 0 4600 40 {}
N 4600 40 4600 70 {}
N 4760 0 4760 40 {}
N 4760 40 4760 70 {}
N 4880 0 4880 40 {}
N 4880 40 4880 70 {}
N 5040 0 5040 40 {}
N 5040 40 5040 70 {}
N 5160 0 5160 40 {}
N 5160 40 5160 70 {}
N 4240 70 4260 70 {}
N 4260 70 4280 70 {}
N 4260 70 4260 270 {}
N 4520 70 4540 70 {}
N 4540 70 4560 70 {}
N 4540 70 4540 270 {}
N 4800 70 4820 70 {}
N 4820 70 4840 70 {}
N 4820 70 4820 270 {}
N 5080 70 5100 70 {}
N 5100 70 5120 70 {}
N 5100 70 5100 270 {}
N 4200 100 4200 150 {}
N 4320 100 4320 150 {}
N 4480 100 4480 150 {}
N 4600 100 4600 150 {}
N 4760 100 4760 150 {}
N 4880 100 4880 150 {}
N 5040 100 5040 150 {}
N 5160 100 5160 150 {}
N 4200 150 4320 150 {}
N 4320 150 4480 150 {}
N 4480 150 4600 150 {}
N 4600 150 4760 150 {}
N 4760 150 4880 150 {}
N 4880 150 5040 150 {}
N 5040 150 5160 150 {}
N 5160 150 5240 150 {}
