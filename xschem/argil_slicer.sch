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
T {signal filter} 0 280 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=Rs L=8000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 430 0 0 {name=l17 sig_type=std_logic lab=ISIG}
C {lab_pin.sym} 0 370 0 0 {name=l18 sig_type=std_logic lab=VR}
C {lab_pin.sym} -20 400 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {7.4 Mohm turns 17 nA of rectified mean into 125 mV, against the comparator offset} 60 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 400 0 0 {name=Cs model=cap_mim_m3_1 W=27.6 L=27.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l20 sig_type=std_logic lab=ISIG}
C {lab_pin.sym} 460 430 0 0 {name=l21 sig_type=std_logic lab=VR}
T {1.5 pF gives tau 11 us, passes 125 us chips, takes the 200 kHz ripple to 10 %} 520 440 0 0 0.15 0.15 {}
T {threshold: 4/8 of the held peak, plus 1/8 while SLICE is low, plus a floor; near half the on-level for a peak over mean of 1.7 and a held fraction of 0.85} 0 600 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=Mt W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l22 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 20 720 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 690 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 750 0 0 {name=l25 sig_type=std_logic lab=ITH}
T {diode unit 1 of 8, W 2 L 8 for matching at 2 nA} 60 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 720 0 0 {name=Mtb W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 720 0 0 {name=l26 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 480 720 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 690 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 750 0 0 {name=l29 sig_type=std_logic lab=ITH}
T {diode unit 2 of 8} 520 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 720 0 0 {name=Mtc W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 720 0 0 {name=l30 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 940 720 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 690 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 750 0 0 {name=l33 sig_type=std_logic lab=ITH}
T {diode unit 3 of 8} 980 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 720 0 0 {name=Mtd W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 720 0 0 {name=l34 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 1400 720 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 690 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 750 0 0 {name=l37 sig_type=std_logic lab=ITH}
T {diode unit 4 of 8} 1440 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 720 0 0 {name=Mte W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 720 0 0 {name=l38 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 1860 720 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 690 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 750 0 0 {name=l41 sig_type=std_logic lab=ITH}
T {diode unit 5 of 8} 1900 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 720 0 0 {name=Mtf W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2280 720 0 0 {name=l42 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 2320 720 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 690 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 750 0 0 {name=l45 sig_type=std_logic lab=ITH}
T {diode unit 6 of 8} 2360 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=Mtg W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1040 0 0 {name=l46 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 20 1040 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1010 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1070 0 0 {name=l49 sig_type=std_logic lab=ITH}
T {diode unit 7 of 8} 60 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1040 0 0 {name=Mth W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1040 0 0 {name=l50 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 480 1040 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1010 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1070 0 0 {name=l53 sig_type=std_logic lab=ITH}
T {diode unit 8 of 8} 520 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1040 0 0 {name=Mpd2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1040 0 0 {name=l54 sig_type=std_logic lab=EN}
C {lab_pin.sym} 940 1040 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 1010 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 1070 0 0 {name=l57 sig_type=std_logic lab=ITH}
T {power-down} 980 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 1040 0 0 {name=Mt1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 1040 0 0 {name=l58 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 1400 1040 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1010 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1070 0 0 {name=l61 sig_type=std_logic lab=TH}
T {threshold unit 1 of 4} 1440 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 1040 0 0 {name=Mt1b W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1040 0 0 {name=l62 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 1860 1040 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 1010 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 1070 0 0 {name=l65 sig_type=std_logic lab=TH}
T {threshold unit 2 of 4} 1900 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1040 0 0 {name=Mt2 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2280 1040 0 0 {name=l66 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 2320 1040 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 1010 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 1070 0 0 {name=l69 sig_type=std_logic lab=TH2}
T {hysteresis unit, about 9 % of the on-level} 2360 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=Mt1c W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=lMt1cg sig_type=std_logic lab=ITH}
C {lab_pin.sym} 20 1200 0 0 {name=lMt1cb sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1170 0 0 {name=lMt1cs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1230 0 0 {name=lMt1cd sig_type=std_logic lab=TH}
T {threshold unit 3 of 4} 60 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1200 0 0 {name=Mt1d W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1200 0 0 {name=lMt1dg sig_type=std_logic lab=ITH}
C {lab_pin.sym} 480 1200 0 0 {name=lMt1db sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1170 0 0 {name=lMt1ds sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1230 0 0 {name=lMt1dd sig_type=std_logic lab=TH}
T {threshold unit 4 of 4} 520 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 1200 0 0 {name=Mfl W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1360 1200 0 0 {name=lMflg sig_type=std_logic lab=IB}
C {lab_pin.sym} 1400 1200 0 0 {name=lMflb sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1170 0 0 {name=lMfls sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1230 0 0 {name=lMfld sig_type=std_logic lab=TH}
T {floor, about 2.5 nA from the 50 nA diode;} 1440 1240 0 0 0.15 0.15 {}
T {under the on-level at 0.5 mV, over the rectified noise} 1440 1255 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1360 0 0 {name=Mt3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1360 0 0 {name=l70 sig_type=std_logic lab=SLICE}
C {lab_pin.sym} 20 1360 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1330 0 0 {name=l72 sig_type=std_logic lab=TH2}
C {lab_pin.sym} 20 1390 0 0 {name=l73 sig_type=std_logic lab=TH}
T {hysteresis switched in while SLICE is low} 60 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 1360 0 0 {name=Rt L=8000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 1390 0 0 {name=l74 sig_type=std_logic lab=TH}
C {lab_pin.sym} 460 1330 0 0 {name=l75 sig_type=std_logic lab=VR}
C {lab_pin.sym} 440 1360 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {matched to XRs} 520 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1360 0 0 {name=Ct model=cap_mim_m3_1 W=11.3 L=11.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 1330 0 0 {name=l77 sig_type=std_logic lab=TH}
C {lab_pin.sym} 920 1390 0 0 {name=l78 sig_type=std_logic lab=VR}
T {0.25 pF smooths the held-peak copy} 980 1400 0 0 0.15 0.15 {}
T {common return of both resistors} 0 1560 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1680 0 0 {name=Mv1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1680 0 0 {name=l79 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 1680 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1650 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1710 0 0 {name=l82 sig_type=std_logic lab=VR}
T {50 nA standing current} 60 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1680 0 0 {name=Mv2 W=0.84 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1680 0 0 {name=l83 sig_type=std_logic lab=VR}
C {lab_pin.sym} 480 1680 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1650 0 0 {name=l85 sig_type=std_logic lab=VR}
C {lab_pin.sym} 480 1710 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {holds the return near 0.5 V so the rectifier sinks stay saturated} 520 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1680 0 0 {name=Cv model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 1650 0 0 {name=l87 sig_type=std_logic lab=VR}
C {lab_pin.sym} 920 1710 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {0.5 pF decoupling} 980 1720 0 0 0.15 0.15 {}
T {comparator, then a second stage to full swing} 0 1880 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=Mct W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l89 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 2000 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1970 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2030 0 0 {name=l92 sig_type=std_logic lab=CT}
T {50 nA tail} 60 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 2000 0 0 {name=Mca W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2000 0 0 {name=l93 sig_type=std_logic lab=ISIG}
C {lab_pin.sym} 480 2000 0 0 {name=l94 sig_type=std_logic lab=CT}
C {lab_pin.sym} 480 1970 0 0 {name=l95 sig_type=std_logic lab=CT}
C {lab_pin.sym} 480 2030 0 0 {name=l96 sig_type=std_logic lab=CD}
T {lvt pair works at 0.5 V inputs; 64 um2 against offset} 520 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 2000 0 0 {name=Mcb W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 2000 0 0 {name=l97 sig_type=std_logic lab=TH}
C {lab_pin.sym} 940 2000 0 0 {name=l98 sig_type=std_logic lab=CT}
C {lab_pin.sym} 940 1970 0 0 {name=l99 sig_type=std_logic lab=CT}
C {lab_pin.sym} 940 2030 0 0 {name=l100 sig_type=std_logic lab=CO}
T {matched to XMca} 980 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2000 0 0 {name=Mcc W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 2000 0 0 {name=l101 sig_type=std_logic lab=CD}
C {lab_pin.sym} 1400 2000 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 1970 0 0 {name=l103 sig_type=std_logic lab=CD}
C {lab_pin.sym} 1400 2030 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {mirror diode, long against offset} 1440 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 2000 0 0 {name=Mcd W=4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2000 0 0 {name=l105 sig_type=std_logic lab=CD}
C {lab_pin.sym} 1860 2000 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 1970 0 0 {name=l107 sig_type=std_logic lab=CO}
C {lab_pin.sym} 1860 2030 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {mirror output} 1900 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2000 0 0 {name=Mpd3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 2000 0 0 {name=l109 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2320 2000 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1970 0 0 {name=l111 sig_type=std_logic lab=CO}
C {lab_pin.sym} 2320 2030 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {power-down} 2360 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2320 0 0 {name=Mn1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2320 0 0 {name=l113 sig_type=std_logic lab=CO}
C {lab_pin.sym} 20 2320 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2290 0 0 {name=l115 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 20 2350 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {second stage, the 5T output swing stays under an inverter threshold} 60 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 2320 0 0 {name=Mn2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2320 0 0 {name=l117 sig_type=std_logic lab=IB}
C {lab_pin.sym} 480 2320 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 2290 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 2350 0 0 {name=l120 sig_type=std_logic lab=CZ}
T {50 nA load} 520 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 2320 0 0 {name=Mpd4 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2320 0 0 {name=l121 sig_type=std_logic lab=EN}
C {lab_pin.sym} 940 2320 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 2290 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 2350 0 0 {name=l124 sig_type=std_logic lab=CZ}
T {SLICE low while off} 980 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2320 0 0 {name=Mn3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 2320 0 0 {name=l125 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 1400 2320 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 2290 0 0 {name=l127 sig_type=std_logic lab=SLICE}
C {lab_pin.sym} 1400 2350 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {output inverter} 1440 2360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2320 0 0 {name=Mn4 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2320 0 0 {name=l129 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 1860 2320 0 0 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 2290 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 2350 0 0 {name=l132 sig_type=std_logic lab=SLICE}
T {output inverter, drives the correlator input} 1900 2360 0 0 0.15 0.15 {}
T {estimated wire loads, removed once the block is drawn} 0 2520 0 0 0.35 0.35 {}
C {capa.sym} 0 2640 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 0 2610 0 0 {name=l133 sig_type=std_logic lab=ISIG}
C {lab_pin.sym} 0 2670 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {capa.sym} 200 2640 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 200 2610 0 0 {name=l135 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 200 2670 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {capa.sym} 400 2640 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 400 2610 0 0 {name=l137 sig_type=std_logic lab=SLICE}
C {lab_pin.sym} 400 2670 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {capa.sym} 600 2640 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 600 2610 0 0 {name=l139 sig_type=std_logic lab=IB}
C {lab_pin.sym} 600 2670 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {capa.sym} 800 2640 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 800 2610 0 0 {name=l141 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 800 2670 0 0 {name=l142 sig_type=std_logic lab=VSS}
