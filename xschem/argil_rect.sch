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
C {iopin.sym} -400 160 0 0 {name=p5 lab=IPK}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ISL}
C {iopin.sym} -400 240 0 0 {name=p7 lab=IB}
C {ipin.sym} -400 280 0 0 {name=p8 lab=ENB}
C {ipin.sym} -400 320 0 0 {name=p9 lab=PRE}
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
T {NMOS reference diode, the unit for both tails} 1440 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 400 0 0 {name=Mpd2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 400 0 0 {name=l25 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1860 400 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 370 0 0 {name=l27 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1860 430 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {power-down} 1900 440 0 0 0.15 0.15 {}
T {transconductor} 0 600 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=Mt W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l29 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 720 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 690 0 0 {name=l31 sig_type=std_logic lab=T}
C {lab_pin.sym} 20 750 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {tail unit, 50 nA} 60 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 720 0 0 {name=Mt2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 720 0 0 {name=l33 sig_type=std_logic lab=NB}
C {lab_pin.sym} 480 720 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 690 0 0 {name=l35 sig_type=std_logic lab=T}
C {lab_pin.sym} 480 750 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {second unit, 100 nA in all} 520 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 720 0 0 {name=M1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 720 0 0 {name=l37 sig_type=std_logic lab=INP}
C {lab_pin.sym} 940 720 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 690 0 0 {name=l39 sig_type=std_logic lab=DA}
C {lab_pin.sym} 940 750 0 0 {name=l40 sig_type=std_logic lab=T}
T {weak inversion, scale 2nUT keeps 40 mV inputs near linear} 980 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 720 0 0 {name=M2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 720 0 0 {name=l41 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1400 720 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 690 0 0 {name=l43 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1400 750 0 0 {name=l44 sig_type=std_logic lab=T}
T {matched to XM1} 1440 760 0 0 0.15 0.15 {}
T {two-input winner-take-all: VC carries the larger branch current} 0 920 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=Mwa W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1040 0 0 {name=l45 sig_type=std_logic lab=VC}
C {lab_pin.sym} 20 1040 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1010 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1070 0 0 {name=l48 sig_type=std_logic lab=DA}
T {small gates keep VC fast enough to hand over at each zero crossing} 60 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1040 0 0 {name=Mwb W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1040 0 0 {name=l49 sig_type=std_logic lab=VC}
C {lab_pin.sym} 480 1040 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1010 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1070 0 0 {name=l52 sig_type=std_logic lab=DB}
T {matched to XMwa} 520 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1040 0 0 {name=Mfa W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 1040 0 0 {name=l53 sig_type=std_logic lab=DA}
C {lab_pin.sym} 940 1040 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 1010 0 0 {name=l55 sig_type=std_logic lab=VC}
C {lab_pin.sym} 940 1070 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {follower of the winning branch} 980 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 1040 0 0 {name=Mfb W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 1040 0 0 {name=l57 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1400 1040 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1010 0 0 {name=l59 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1400 1070 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {follower of the winning branch} 1440 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 1040 0 0 {name=Mft W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1040 0 0 {name=l61 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1860 1040 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 1010 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 1070 0 0 {name=l64 sig_type=std_logic lab=VC}
T {50 nA follower bias, less lets the loop ring} 1900 1080 0 0 0.15 0.15 {}
T {copies of the larger current, less the mean branch current} 0 1240 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1360 0 0 {name=Mc1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1360 0 0 {name=l65 sig_type=std_logic lab=VC}
C {lab_pin.sym} 20 1360 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1330 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1390 0 0 {name=l68 sig_type=std_logic lab=IPK}
T {one unit to the detector} 60 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1360 0 0 {name=Ms1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1360 0 0 {name=l69 sig_type=std_logic lab=NR}
C {lab_pin.sym} 480 1360 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1330 0 0 {name=l71 sig_type=std_logic lab=IPK}
C {lab_pin.sym} 480 1390 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {takes off the mean, one unit} 520 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1360 0 0 {name=Mc2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 1360 0 0 {name=l73 sig_type=std_logic lab=VC}
C {lab_pin.sym} 940 1360 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 1330 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 1390 0 0 {name=l76 sig_type=std_logic lab=ISL}
T {two units to the slicer} 980 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 1360 0 0 {name=Mc3 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 1360 0 0 {name=l77 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1400 1360 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1330 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1390 0 0 {name=l80 sig_type=std_logic lab=ISL}
T {second unit} 1440 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1360 0 0 {name=Ms2 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1360 0 0 {name=l81 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1860 1360 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 1330 0 0 {name=l83 sig_type=std_logic lab=ISL}
C {lab_pin.sym} 1860 1390 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {takes off the mean, first unit} 1900 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1360 0 0 {name=Ms3 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 1360 0 0 {name=l85 sig_type=std_logic lab=NR}
C {lab_pin.sym} 2320 1360 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1330 0 0 {name=l87 sig_type=std_logic lab=ISL}
C {lab_pin.sym} 2320 1390 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {second unit} 2360 1400 0 0 0.15 0.15 {}
T {replica with both inputs at INN sets the mean branch current} 0 1560 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=Mtr W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1680 0 0 {name=l89 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 1680 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1650 0 0 {name=l91 sig_type=std_logic lab=TR}
C {lab_pin.sym} 20 1710 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {replica tail, same units as XMt} 60 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1680 0 0 {name=Mtr2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1680 0 0 {name=l93 sig_type=std_logic lab=NB}
C {lab_pin.sym} 480 1680 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1650 0 0 {name=l95 sig_type=std_logic lab=TR}
C {lab_pin.sym} 480 1710 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {second unit} 520 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1680 0 0 {name=Mr1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1680 0 0 {name=l97 sig_type=std_logic lab=INN}
C {lab_pin.sym} 940 1680 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1650 0 0 {name=l99 sig_type=std_logic lab=RA}
C {lab_pin.sym} 940 1710 0 0 {name=l100 sig_type=std_logic lab=TR}
T {matched to XM1} 980 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1680 0 0 {name=Mr2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 1680 0 0 {name=l101 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1400 1680 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 1650 0 0 {name=l103 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1400 1710 0 0 {name=l104 sig_type=std_logic lab=TR}
T {matched to XM2} 1440 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 1680 0 0 {name=Mr3 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1680 0 0 {name=l105 sig_type=std_logic lab=VCR}
C {lab_pin.sym} 1860 1680 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 1650 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 1710 0 0 {name=l108 sig_type=std_logic lab=RA}
T {matched to XMwa} 1900 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1680 0 0 {name=Mr4 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2280 1680 0 0 {name=l109 sig_type=std_logic lab=VCR}
C {lab_pin.sym} 2320 1680 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 1650 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 1710 0 0 {name=l112 sig_type=std_logic lab=RB}
T {matched to XMwb} 2360 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=Mr5 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l113 sig_type=std_logic lab=RA}
C {lab_pin.sym} 20 2000 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1970 0 0 {name=l115 sig_type=std_logic lab=VCR}
C {lab_pin.sym} 20 2030 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {matched follower} 60 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 2000 0 0 {name=Mr6 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2000 0 0 {name=l117 sig_type=std_logic lab=RB}
C {lab_pin.sym} 480 2000 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1970 0 0 {name=l119 sig_type=std_logic lab=VCR}
C {lab_pin.sym} 480 2030 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {matched follower} 520 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 2000 0 0 {name=Mr7 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 2000 0 0 {name=l121 sig_type=std_logic lab=IB}
C {lab_pin.sym} 940 2000 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 1970 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 2030 0 0 {name=l124 sig_type=std_logic lab=VCR}
T {matched follower bias} 980 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 2000 0 0 {name=Mr8 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 2000 0 0 {name=l125 sig_type=std_logic lab=VCR}
C {lab_pin.sym} 1400 2000 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1970 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 2030 0 0 {name=l128 sig_type=std_logic lab=NR}
T {copy of the mean, same unit and drain voltage as XMc1} 1440 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 2000 0 0 {name=Mr9 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2000 0 0 {name=l129 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1860 2000 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 1970 0 0 {name=l131 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1860 2030 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {sink reference, long against DIBL} 1900 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2000 0 0 {name=Mpd3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 2000 0 0 {name=l133 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2320 2000 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1970 0 0 {name=l135 sig_type=std_logic lab=NR}
C {lab_pin.sym} 2320 2030 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {power-down} 2360 2040 0 0 0.15 0.15 {}
T {estimated wire loads, removed once the block is drawn} 0 2200 0 0 0.35 0.35 {}
C {capa.sym} 0 2320 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 0 2290 0 0 {name=l137 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 2350 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {capa.sym} 200 2320 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 200 2290 0 0 {name=l139 sig_type=std_logic lab=INN}
C {lab_pin.sym} 200 2350 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {capa.sym} 400 2320 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 400 2290 0 0 {name=l141 sig_type=std_logic lab=IPK}
C {lab_pin.sym} 400 2350 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {capa.sym} 600 2320 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 600 2290 0 0 {name=l143 sig_type=std_logic lab=ISL}
C {lab_pin.sym} 600 2350 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {capa.sym} 800 2320 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 800 2290 0 0 {name=l145 sig_type=std_logic lab=IB}
C {lab_pin.sym} 800 2350 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 2320 0 0 {name=Cw6 m=1 value=5f}
C {lab_pin.sym} 1000 2290 0 0 {name=l147 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1000 2350 0 0 {name=l148 sig_type=std_logic lab=VSS}
