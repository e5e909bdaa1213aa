v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ISIG}
C {iopin.sym} -400 120 0 0 {name=p4 lab=ITH}
C {opin.sym} -400 160 0 0 {name=p5 lab=SLICE}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IB}
C {ipin.sym} -400 240 0 0 {name=p7 lab=ENB}
T {local enable} 0 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=Mi2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 130 132 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 520 0 0 {name=Mi1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 130 552 0 0 0.15 0.15 {}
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
N 120 310 200 310 {lab=EN}
C {lab_pin.sym} 200 310 2 0 {name=l3 sig_type=std_logic lab=EN}
N 120 520 120 550 {lab=VSS}
N 120 550 120 620 {lab=VSS}
N 40 620 120 620 {lab=VSS}
C {lab_pin.sym} 40 620 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {bias input} 280 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 100 0 0 {name=Mb W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {50 nA reference diode} 390 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 100 0 0 {name=Mpd1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {power-down} 590 132 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 100 0 0 {name=l5 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=VDD}
N 320 0 380 0 {lab=VDD}
N 380 0 580 0 {lab=VDD}
N 380 0 380 70 {lab=VDD}
N 380 70 380 100 {lab=VDD}
N 580 0 580 70 {lab=VDD}
N 580 70 580 100 {lab=VDD}
C {lab_pin.sym} 280 180 0 0 {name=l7 sig_type=std_logic lab=IB}
N 280 180 320 180 {lab=IB}
N 340 100 320 100 {lab=IB}
N 320 100 320 180 {lab=IB}
N 320 180 380 180 {lab=IB}
N 380 130 380 180 {lab=IB}
N 380 180 580 180 {lab=IB}
N 580 130 580 180 {lab=IB}
T {threshold: 4/8 of the held peak, plus 1/8 while SLICE is low, plus a floor; near half the on-level for a peak over mean of 1.7 and a held fraction of 0.85} 760 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 100 0 0 {name=Mpd2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {power-down} 850 132 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 100 0 0 {name=l8 sig_type=std_logic lab=EN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 100 0 1 {name=Mt W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {diode unit 1 of 8, W 2 L 8 for matching at 2 nA} 960 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 100 0 1 {name=Mtb W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {diode unit 2 of 8} 1140 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 100 0 1 {name=Mtc W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {diode unit 3 of 8} 1300 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 100 0 1 {name=Mtd W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {diode unit 4 of 8} 1460 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 100 0 1 {name=Mte W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {diode unit 5 of 8} 1620 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 100 0 1 {name=Mtf W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {diode unit 6 of 8} 1780 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 100 0 1 {name=Mtg W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {diode unit 7 of 8} 1940 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 100 0 1 {name=Mth W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {diode unit 8 of 8} 2100 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 100 0 0 {name=Mt1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {threshold unit 1 of 4} 2370 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 100 0 0 {name=Mt1b W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {threshold unit 2 of 4} 2530 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 100 0 0 {name=Mt1c W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {threshold unit 3 of 4} 2690 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 100 0 0 {name=Mt1d W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {threshold unit 4 of 4} 2850 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2980 100 0 0 {name=Mfl W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {floor, about 2.5 nA from the 50 nA diode;} 2880 360 0 0 0.15 0.15 {}
T {under the on-level at 0.5 mV, over the rectified noise} 2880 375 0 0 0.15 0.15 {}
C {lab_pin.sym} 2960 100 0 0 {name=lMflg sig_type=std_logic lab=IB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3140 100 0 0 {name=Mt2 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {hysteresis unit, about 9 % of the on-level} 3300 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3290 220 3 1 {name=Mt3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {hysteresis switched in while SLICE is low} 3340 270 0 0 0.15 0.15 {}
N 3290 240 3290 315 {lab=VDD}
C {lab_pin.sym} 3290 315 0 0 {name=l9 sig_type=std_logic lab=VDD}
N 3160 130 3160 240 {lab=TH2}
N 3160 240 3210 240 {lab=TH2}
C {lab_wire.sym} 3210 240 0 0 {name=l10 sig_type=std_logic lab=TH2}
N 3210 240 3260 240 {lab=TH2}
N 3320 240 3320 340 {lab=TH}
N 3290 200 3290 -100 {lab=SLICE}
C {lab_pin.sym} 760 0 0 0 {name=l11 sig_type=std_logic lab=VDD}
N 760 0 840 0 {lab=VDD}
N 840 0 1040 0 {lab=VDD}
N 1040 0 1200 0 {lab=VDD}
N 1200 0 1360 0 {lab=VDD}
N 1360 0 1520 0 {lab=VDD}
N 1520 0 1680 0 {lab=VDD}
N 1680 0 1840 0 {lab=VDD}
N 1840 0 2000 0 {lab=VDD}
N 2000 0 2160 0 {lab=VDD}
N 2160 0 2360 0 {lab=VDD}
N 2360 0 2520 0 {lab=VDD}
N 2520 0 2680 0 {lab=VDD}
N 2680 0 2840 0 {lab=VDD}
N 2840 0 3000 0 {lab=VDD}
N 3000 0 3160 0 {lab=VDD}
N 840 0 840 70 {lab=VDD}
N 840 70 840 100 {lab=VDD}
N 1040 0 1040 70 {lab=VDD}
N 1040 70 1040 100 {lab=VDD}
N 1200 0 1200 70 {lab=VDD}
N 1200 70 1200 100 {lab=VDD}
N 1360 0 1360 70 {lab=VDD}
N 1360 70 1360 100 {lab=VDD}
N 1520 0 1520 70 {lab=VDD}
N 1520 70 1520 100 {lab=VDD}
N 1680 0 1680 70 {lab=VDD}
N 1680 70 1680 100 {lab=VDD}
N 1840 0 1840 70 {lab=VDD}
N 1840 70 1840 100 {lab=VDD}
N 2000 0 2000 70 {lab=VDD}
N 2000 70 2000 100 {lab=VDD}
N 2160 0 2160 70 {lab=VDD}
N 2160 70 2160 100 {lab=VDD}
N 2360 0 2360 70 {lab=VDD}
N 2360 70 2360 100 {lab=VDD}
N 2520 0 2520 70 {lab=VDD}
N 2520 70 2520 100 {lab=VDD}
N 2680 0 2680 70 {lab=VDD}
N 2680 70 2680 100 {lab=VDD}
N 2840 0 2840 70 {lab=VDD}
N 2840 70 2840 100 {lab=VDD}
N 3000 0 3000 70 {lab=VDD}
N 3000 70 3000 100 {lab=VDD}
N 3160 0 3160 70 {lab=VDD}
N 3160 70 3160 100 {lab=VDD}
C {lab_pin.sym} 760 190 0 0 {name=l12 sig_type=std_logic lab=ITH}
N 760 190 840 190 {lab=ITH}
N 840 130 840 190 {lab=ITH}
N 840 190 1040 190 {lab=ITH}
N 1040 130 1040 190 {lab=ITH}
N 1080 100 1080 190 {lab=ITH}
N 1040 190 1080 190 {lab=ITH}
N 1080 190 1200 190 {lab=ITH}
N 1200 130 1200 190 {lab=ITH}
N 1240 100 1240 190 {lab=ITH}
N 1200 190 1240 190 {lab=ITH}
N 1240 190 1360 190 {lab=ITH}
N 1360 130 1360 190 {lab=ITH}
N 1400 100 1400 190 {lab=ITH}
N 1360 190 1400 190 {lab=ITH}
N 1400 190 1520 190 {lab=ITH}
N 1520 130 1520 190 {lab=ITH}
N 1560 100 1560 190 {lab=ITH}
N 1520 190 1560 190 {lab=ITH}
N 1560 190 1680 190 {lab=ITH}
N 1680 130 1680 190 {lab=ITH}
N 1720 100 1720 190 {lab=ITH}
N 1680 190 1720 190 {lab=ITH}
N 1720 190 1840 190 {lab=ITH}
N 1840 130 1840 190 {lab=ITH}
N 1880 100 1880 190 {lab=ITH}
N 1840 190 1880 190 {lab=ITH}
N 1880 190 2000 190 {lab=ITH}
N 2000 130 2000 190 {lab=ITH}
N 2040 100 2040 190 {lab=ITH}
N 2000 190 2040 190 {lab=ITH}
N 2040 190 2160 190 {lab=ITH}
N 2160 130 2160 190 {lab=ITH}
N 2200 100 2200 190 {lab=ITH}
N 2160 190 2200 190 {lab=ITH}
N 2200 190 2320 190 {lab=ITH}
N 2320 100 2320 190 {lab=ITH}
N 2320 190 2480 190 {lab=ITH}
N 2480 100 2480 190 {lab=ITH}
N 2480 190 2640 190 {lab=ITH}
N 2640 100 2640 190 {lab=ITH}
N 2640 190 2800 190 {lab=ITH}
N 2800 100 2800 190 {lab=ITH}
N 2800 190 3120 190 {lab=ITH}
N 3120 100 3120 190 {lab=ITH}
N 2360 130 2360 340 {lab=TH}
N 2520 130 2520 340 {lab=TH}
N 2680 130 2680 340 {lab=TH}
N 2840 130 2840 340 {lab=TH}
N 3000 130 3000 340 {lab=TH}
N 2360 340 2520 340 {lab=TH}
N 2520 340 2680 340 {lab=TH}
N 2680 340 2840 340 {lab=TH}
N 2840 340 3000 340 {lab=TH}
N 3000 340 3160 340 {lab=TH}
N 3160 340 3320 340 {lab=TH}
N 3320 340 3360 340 {lab=TH}
C {lab_wire.sym} 3160 340 0 0 {name=l13 sig_type=std_logic lab=TH}
C {sky130_fd_pr/res_high_po_0p35.sym} 3360 390 2 0 {name=Rt L=8000 model=res_high_po_0p35 spiceprefix=X mult=1}
T {matched to XRs} 3400 420 0 0 0.15 0.15 {}
C {lab_pin.sym} 3380 390 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3520 390 0 0 {name=Ct model=cap_mim_m3_1 W=11.3 L=11.3 MF=1 spiceprefix=X}
T {0.25 pF smooths the held-peak copy} 3440 460 0 0 0.15 0.15 {}
N 3360 340 3360 360 {lab=TH}
N 3360 340 3520 340 {lab=TH}
N 3520 340 3520 360 {lab=TH}
N 3520 340 3640 340 {lab=TH}
N 3640 340 3640 -60 {lab=TH}
N 3640 -60 4780 -60 {lab=TH}
N 3360 420 3360 440 {lab=VR}
N 3520 420 3520 440 {lab=VR}
N 3360 440 3520 440 {lab=VR}
N 3520 440 3640 440 {lab=VR}
C {lab_wire.sym} 3640 440 0 0 {name=l15 sig_type=std_logic lab=VR}
N 3640 440 3740 440 {lab=VR}
T {common return of both resistors} 3720 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3780 100 0 0 {name=Mv1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {50 nA standing current} 3810 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 3760 100 0 0 {name=l16 sig_type=std_logic lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 3780 520 0 0 {name=Mv2 W=0.84 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the return near 0.5 V so the rectifier sinks stay saturated} 3700 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3960 520 0 0 {name=Cv model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.5 pF decoupling} 3980 580 0 0 0.15 0.15 {}
C {lab_pin.sym} 3740 0 0 0 {name=l17 sig_type=std_logic lab=VDD}
N 3740 0 3800 0 {lab=VDD}
N 3800 0 3800 70 {lab=VDD}
N 3800 70 3800 100 {lab=VDD}
N 3800 130 3800 440 {lab=VR}
N 3760 520 3740 520 {lab=VR}
N 3740 520 3740 440 {lab=VR}
N 3740 440 3800 440 {lab=VR}
N 3800 440 3800 490 {lab=VR}
N 3800 440 3960 440 {lab=VR}
N 3960 440 3960 490 {lab=VR}
N 3800 520 3800 550 {lab=VSS}
N 3800 550 3800 620 {lab=VSS}
N 3960 550 3960 620 {lab=VSS}
N 3740 620 3800 620 {lab=VSS}
N 3800 620 3960 620 {lab=VSS}
C {lab_pin.sym} 3740 620 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {signal filter} 4040 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4120 390 2 0 {name=Rs L=8000 model=res_high_po_0p35 spiceprefix=X mult=1}
T {7.4 Mohm turns 17 nA of rectified mean into 125 mV,} 4020 460 0 0 0.15 0.15 {}
T {against the comparator offset} 4020 475 0 0 0.15 0.15 {}
C {lab_pin.sym} 4140 390 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4280 390 0 0 {name=Cs model=cap_mim_m3_1 W=27.6 L=27.6 MF=1 spiceprefix=X}
T {1.5 pF gives tau 11 us, passes 125 us chips,} 4300 460 0 0 0.15 0.15 {}
T {takes the 200 kHz ripple to 10 %} 4300 475 0 0 0.15 0.15 {}
C {lab_pin.sym} 4040 260 0 0 {name=l20 sig_type=std_logic lab=ISIG}
N 4040 260 4120 260 {lab=ISIG}
N 4120 260 4120 360 {lab=ISIG}
N 4120 260 4280 260 {lab=ISIG}
N 4280 260 4280 360 {lab=ISIG}
N 4280 260 4420 260 {lab=ISIG}
N 3960 440 4120 440 {lab=VR}
N 4120 420 4120 440 {lab=VR}
N 4120 440 4280 440 {lab=VR}
N 4280 420 4280 440 {lab=VR}
T {comparator, then a second stage to full swing} 4400 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4560 100 0 0 {name=Mct W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {50 nA tail} 4590 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 4540 100 0 0 {name=l21 sig_type=std_logic lab=IB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4440 260 0 0 {name=Mca W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt pair works at 0.5 V inputs;} 4480 330 0 0 0.15 0.15 {}
T {64 um2 against offset} 4480 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4720 260 0 1 {name=Mcb W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {matched to XMca} 4720 300 0 0 0.15 0.15 {}
C {lab_pin.sym} 4520 0 0 0 {name=l22 sig_type=std_logic lab=VDD}
N 4520 0 4580 0 {lab=VDD}
N 4580 0 4580 70 {lab=VDD}
N 4580 70 4580 100 {lab=VDD}
N 4580 130 4580 180 {lab=CT}
N 4460 180 4520 180 {lab=CT}
N 4520 180 4580 180 {lab=CT}
C {lab_wire.sym} 4520 180 0 0 {name=l23 sig_type=std_logic lab=CT}
N 4580 180 4700 180 {lab=CT}
N 4460 180 4460 230 {lab=CT}
N 4700 180 4700 230 {lab=CT}
N 4460 230 4460 260 {lab=CT}
N 4700 230 4700 260 {lab=CT}
N 4740 260 4780 260 {lab=TH}
N 4780 260 4780 -60 {lab=TH}
C {sky130_fd_pr/nfet_01v8.sym} 4480 520 0 1 {name=Mcc W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror diode, long against offset} 4290 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4680 520 0 0 {name=Mcd W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror output} 4720 580 0 0 0.15 0.15 {}
N 4460 290 4460 420 {lab=CD}
N 4460 420 4460 490 {lab=CD}
N 4460 420 4520 420 {lab=CD}
N 4520 420 4580 420 {lab=CD}
C {lab_wire.sym} 4520 420 0 0 {name=l24 sig_type=std_logic lab=CD}
N 4580 420 4580 520 {lab=CD}
N 4500 520 4580 520 {lab=CD}
N 4580 520 4660 520 {lab=CD}
N 4700 290 4700 420 {lab=CO}
N 4700 420 4700 490 {lab=CO}
N 4700 420 4800 420 {lab=CO}
C {lab_wire.sym} 4800 420 0 0 {name=l25 sig_type=std_logic lab=CO}
N 4800 420 4900 420 {lab=CO}
C {sky130_fd_pr/nfet_01v8.sym} 4880 520 0 0 {name=Mpd3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {power-down} 4910 552 0 0 0.15 0.15 {}
C {lab_pin.sym} 4860 520 0 0 {name=l26 sig_type=std_logic lab=ENB}
N 4900 420 4900 490 {lab=CO}
N 4460 520 4460 550 {lab=VSS}
N 4700 520 4700 550 {lab=VSS}
N 4900 520 4900 550 {lab=VSS}
N 4460 550 4460 620 {lab=VSS}
N 4700 550 4700 620 {lab=VSS}
N 4900 550 4900 620 {lab=VSS}
C {lab_pin.sym} 4400 620 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 4400 620 4460 620 {lab=VSS}
N 4460 620 4700 620 {lab=VSS}
N 4700 620 4900 620 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5080 100 0 0 {name=Mn2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {50 nA load} 5110 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 5060 100 0 0 {name=l28 sig_type=std_logic lab=IB}
C {sky130_fd_pr/pfet_01v8.sym} 5340 100 0 1 {name=Mpd4 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {SLICE low while off} 5330 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 5360 100 2 0 {name=l29 sig_type=std_logic lab=EN}
C {sky130_fd_pr/nfet_01v8.sym} 5080 520 0 0 {name=Mn1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {second stage, the 5T output swing stays under an inverter threshold} 5000 660 0 0 0.15 0.15 {}
N 4900 420 5040 420 {lab=CO}
N 5040 420 5040 520 {lab=CO}
N 5040 520 5060 520 {lab=CO}
C {lab_pin.sym} 5040 0 0 0 {name=l30 sig_type=std_logic lab=VDD}
N 5040 0 5100 0 {lab=VDD}
N 5100 0 5320 0 {lab=VDD}
N 5100 0 5100 70 {lab=VDD}
N 5100 70 5100 100 {lab=VDD}
N 5320 0 5320 70 {lab=VDD}
N 5320 70 5320 100 {lab=VDD}
N 5100 130 5100 180 {lab=CZ}
N 5100 180 5100 310 {lab=CZ}
N 5100 310 5100 490 {lab=CZ}
N 5100 180 5320 180 {lab=CZ}
N 5320 130 5320 180 {lab=CZ}
N 5100 520 5100 550 {lab=VSS}
N 5100 550 5100 620 {lab=VSS}
N 5040 620 5100 620 {lab=VSS}
C {lab_pin.sym} 5040 620 0 0 {name=l31 sig_type=std_logic lab=VSS}
N 5100 310 5300 310 {lab=CZ}
C {lab_wire.sym} 5300 310 0 0 {name=l32 sig_type=std_logic lab=CZ}
N 5300 310 5480 310 {lab=CZ}
C {sky130_fd_pr/pfet_01v8.sym} 5520 100 0 0 {name=Mn4 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output inverter, drives the correlator input} 5550 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5520 520 0 0 {name=Mn3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output inverter} 5550 552 0 0 0.15 0.15 {}
N 5500 100 5480 100 {lab=CZ}
N 5480 100 5480 310 {lab=CZ}
N 5480 310 5480 520 {lab=CZ}
N 5480 520 5500 520 {lab=CZ}
C {lab_pin.sym} 5500 0 0 0 {name=l33 sig_type=std_logic lab=VDD}
N 5500 0 5540 0 {lab=VDD}
N 5540 0 5540 70 {lab=VDD}
N 5540 70 5540 100 {lab=VDD}
N 5540 130 5540 310 {lab=SLICE}
N 5540 310 5540 490 {lab=SLICE}
N 5540 310 5680 310 {lab=SLICE}
N 5680 310 5760 310 {lab=SLICE}
C {lab_pin.sym} 5760 310 2 0 {name=l34 sig_type=std_logic lab=SLICE}
N 5680 310 5680 -100 {lab=SLICE}
N 3290 -100 5680 -100 {lab=SLICE}
N 5540 520 5540 550 {lab=VSS}
N 5540 550 5540 620 {lab=VSS}
N 5500 620 5540 620 {lab=VSS}
C {lab_pin.sym} 5500 620 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {estimated wire loads, removed once the block is drawn} 5900 -200 0 0 0.35 0.35 {}
C {capa.sym} 5900 300 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 5900 270 0 0 {name=l36 sig_type=std_logic lab=ISIG}
C {lab_pin.sym} 5900 330 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {capa.sym} 6060 300 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 6060 270 0 0 {name=l38 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 6060 330 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {capa.sym} 6220 300 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 6220 270 0 0 {name=l40 sig_type=std_logic lab=SLICE}
C {lab_pin.sym} 6220 330 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {capa.sym} 6380 300 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 6380 270 0 0 {name=l42 sig_type=std_logic lab=IB}
C {lab_pin.sym} 6380 330 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {capa.sym} 6540 300 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 6540 270 0 0 {name=l44 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 6540 330 0 0 {name=l45 sig_type=std_logic lab=VSS}
