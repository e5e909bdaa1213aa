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
C {iopin.sym} -400 240 0 0 {name=p7 lab=IB}
C {ipin.sym} -400 280 0 0 {name=p8 lab=ENB}
T {local enable} 0 -40 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=Mi1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 80 0 0 {name=l1 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 80 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 50 0 0 {name=l3 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 110 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {minimum inverter, static load only} 60 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 80 0 0 {name=Mi2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 80 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 480 80 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 50 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 110 0 0 {name=l8 sig_type=std_logic lab=EN}
T {minimum inverter, static load only} 520 120 0 0 0.15 0.15 {}
T {bias mirror} 0 280 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=Mb W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l9 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 400 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 370 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l12 sig_type=std_logic lab=IB}
T {50 nA reference diode, long for matching} 60 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 400 0 0 {name=Mpd W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 400 0 0 {name=l13 sig_type=std_logic lab=EN}
C {lab_pin.sym} 480 400 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 370 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 430 0 0 {name=l16 sig_type=std_logic lab=IB}
T {power-down: mirror gates to VDD} 520 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 400 0 0 {name=Mt W=66 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 400 0 0 {name=l17 sig_type=std_logic lab=IB}
C {lab_pin.sym} 940 400 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 370 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 430 0 0 {name=l20 sig_type=std_logic lab=T}
T {1.2 uA tail, 33 units of the reference} 980 440 0 0 0.15 0.15 {}
T {input pair and loads} 0 600 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=M1 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l21 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 720 0 0 {name=l22 sig_type=std_logic lab=T}
C {lab_pin.sym} 20 690 0 0 {name=l23 sig_type=std_logic lab=T}
C {lab_pin.sym} 20 750 0 0 {name=l24 sig_type=std_logic lab=OUTN}
T {weak inversion at 0.6 uA, lvt for headroom over VCMI, own well kills body effect} 60 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 720 0 0 {name=M2 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 720 0 0 {name=l25 sig_type=std_logic lab=INN}
C {lab_pin.sym} 480 720 0 0 {name=l26 sig_type=std_logic lab=T}
C {lab_pin.sym} 480 690 0 0 {name=l27 sig_type=std_logic lab=T}
C {lab_pin.sym} 480 750 0 0 {name=l28 sig_type=std_logic lab=OUTP}
T {matched to XM1} 520 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 720 0 0 {name=R1 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 920 750 0 0 {name=l29 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 920 690 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 720 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {500 kohm sets gm*RL = 4.5, output at 0.3 V} 980 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1380 720 0 0 {name=R2 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 750 0 0 {name=l32 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1380 690 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 720 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {matched to XR1} 1440 760 0 0 0.15 0.15 {}
T {estimated wire loads, removed once the block is drawn} 0 920 0 0 0.35 0.35 {}
C {capa.sym} 0 1040 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 0 1010 0 0 {name=l35 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 1070 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {capa.sym} 200 1040 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 200 1010 0 0 {name=l37 sig_type=std_logic lab=INN}
C {lab_pin.sym} 200 1070 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {capa.sym} 400 1040 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 400 1010 0 0 {name=l39 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 400 1070 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {capa.sym} 600 1040 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 600 1010 0 0 {name=l41 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 600 1070 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {capa.sym} 800 1040 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 800 1010 0 0 {name=l43 sig_type=std_logic lab=IB}
C {lab_pin.sym} 800 1070 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 1040 0 0 {name=Cw6 m=1 value=5f}
C {lab_pin.sym} 1000 1010 0 0 {name=l45 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1000 1070 0 0 {name=l46 sig_type=std_logic lab=VSS}
