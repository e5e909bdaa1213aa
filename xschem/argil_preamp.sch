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
T {local enable} 0 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=Mi2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter, static load only} 130 132 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 520 0 0 {name=Mi1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter, static load only} 130 552 0 0 0.15 0.15 {}
C {lab_pin.sym} 40 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 40 0 120 0 {lab=VDD}
N 120 0 120 70 {lab=VDD}
N 120 70 120 100 {lab=VDD}
C {lab_pin.sym} 0 310 0 0 {name=l2 sig_type=std_logic lab=ENB}
N 0 310 60 310 {lab=ENB}
N 80 100 60 100 {lab=ENB}
N 60 100 60 310 {lab=ENB}
N 60 310 60 520 {lab=ENB}
N 60 520 80 520 {lab=ENB}
N 120 130 120 310 {lab=EN}
N 120 310 120 490 {lab=EN}
N 120 310 180 310 {lab=EN}
C {lab_wire.sym} 180 310 0 0 {name=l3 sig_type=std_logic lab=EN}
N 180 310 240 310 {lab=EN}
N 240 310 240 100 {lab=EN}
N 240 100 340 100 {lab=EN}
N 120 520 120 550 {lab=VSS}
N 120 550 120 620 {lab=VSS}
N 40 620 120 620 {lab=VSS}
C {lab_pin.sym} 40 620 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {bias mirror} 280 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 100 0 0 {name=Mpd W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {power-down: mirror gates to VDD} 390 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 1 {name=Mb W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {50 nA reference diode, long for matching} 510 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 0 0 {name=Mt W=66 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1.2 uA tail, 33 units of the reference} 840 140 0 0 0.15 0.15 {}
N 120 0 380 0 {lab=VDD}
N 380 0 580 0 {lab=VDD}
N 580 0 820 0 {lab=VDD}
N 380 0 380 70 {lab=VDD}
N 380 70 380 100 {lab=VDD}
N 580 0 580 70 {lab=VDD}
N 580 70 580 100 {lab=VDD}
N 820 0 820 70 {lab=VDD}
N 820 70 820 100 {lab=VDD}
C {lab_pin.sym} 300 180 0 0 {name=l5 sig_type=std_logic lab=IB}
N 300 180 380 180 {lab=IB}
N 380 130 380 180 {lab=IB}
N 380 180 580 180 {lab=IB}
N 580 130 580 180 {lab=IB}
N 580 180 700 180 {lab=IB}
N 700 180 700 100 {lab=IB}
N 620 100 700 100 {lab=IB}
N 700 100 780 100 {lab=IB}
T {input pair and loads} 1000 190 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 300 0 0 {name=M1 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {weak inversion at 0.6 uA, lvt for headroom} 470 330 0 0 0.15 0.15 {}
T {over VCMI, own well kills body effect} 470 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 300 0 1 {name=M2 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched to XM1} 990 332 0 0 0.15 0.15 {}
N 820 130 820 220 {lab=T}
N 700 220 760 220 {lab=T}
C {lab_wire.sym} 760 220 0 0 {name=l6 sig_type=std_logic lab=T}
N 760 220 820 220 {lab=T}
N 820 220 940 220 {lab=T}
N 700 220 700 270 {lab=T}
N 700 270 700 300 {lab=T}
N 940 220 940 270 {lab=T}
N 940 270 940 300 {lab=T}
C {lab_pin.sym} 600 300 0 0 {name=l7 sig_type=std_logic lab=INP}
N 600 300 660 300 {lab=INP}
N 980 300 1040 300 {lab=INN}
C {lab_pin.sym} 1040 300 2 0 {name=l8 sig_type=std_logic lab=INN}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 500 2 1 {name=R1 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
T {500 kohm sets gm*RL = 4.5, output at 0.3 V} 500 550 0 0 0.15 0.15 {}
C {lab_pin.sym} 680 500 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 500 2 0 {name=R2 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
T {matched to XR1} 980 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 500 2 0 {name=l10 sig_type=std_logic lab=VSS}
N 700 330 700 400 {lab=OUTN}
N 700 400 700 470 {lab=OUTN}
N 620 400 700 400 {lab=OUTN}
C {lab_pin.sym} 620 400 0 0 {name=l11 sig_type=std_logic lab=OUTN}
N 940 330 940 400 {lab=OUTP}
N 940 400 940 470 {lab=OUTP}
N 940 400 1020 400 {lab=OUTP}
C {lab_pin.sym} 1020 400 2 0 {name=l12 sig_type=std_logic lab=OUTP}
N 120 620 700 620 {lab=VSS}
N 700 620 940 620 {lab=VSS}
N 700 530 700 620 {lab=VSS}
N 940 530 940 620 {lab=VSS}
T {estimated wire loads, removed once the block is drawn} 1300 -200 0 0 0.35 0.35 {}
C {capa.sym} 1300 300 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 1300 270 0 0 {name=l13 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1300 330 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {capa.sym} 1460 300 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 1460 270 0 0 {name=l15 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1460 330 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {capa.sym} 1620 300 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 1620 270 0 0 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1620 330 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {capa.sym} 1780 300 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 1780 270 0 0 {name=l19 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1780 330 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {capa.sym} 1940 300 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 1940 270 0 0 {name=l21 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1940 330 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {capa.sym} 2100 300 0 0 {name=Cw6 m=1 value=5f}
C {lab_pin.sym} 2100 270 0 0 {name=l23 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2100 330 0 0 {name=l24 sig_type=std_logic lab=VSS}
