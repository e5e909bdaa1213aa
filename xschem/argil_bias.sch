v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=EN}
C {opin.sym} -600 -340 0 0 {name=p4 lab=ENB}
C {opin.sym} -600 -320 0 0 {name=p5 lab=VCMI}
C {opin.sym} -600 -300 0 0 {name=p6 lab=IB_PRE}
C {opin.sym} -600 -280 0 0 {name=p7 lab=IB_VGA}
C {opin.sym} -600 -260 0 0 {name=p8 lab=IB_RECT}
C {opin.sym} -600 -240 0 0 {name=p9 lab=IB_PK}
C {opin.sym} -600 -220 0 0 {name=p10 lab=IB_CTRL}
C {opin.sym} -600 -200 0 0 {name=p11 lab=IB_SL}
T {enable buffer} 0 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M25 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives 100 fF of switch gates} 130 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 520 0 0 {name=M26 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L 0.5 for low leakage} 130 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M27 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {local gates only} 430 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=M28 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {local gates only} 430 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 40 0 120 0 {lab=VDD}
N 120 0 120 70 {lab=VDD}
N 120 70 120 100 {lab=VDD}
N 120 0 420 0 {lab=VDD}
N 420 0 420 70 {lab=VDD}
N 420 70 420 100 {lab=VDD}
C {lab_pin.sym} 0 310 0 0 {name=l2 sig_type=std_logic lab=EN}
N 0 310 60 310 {lab=EN}
N 80 100 60 100 {lab=EN}
N 60 100 60 310 {lab=EN}
N 60 310 60 520 {lab=EN}
N 60 520 80 520 {lab=EN}
N 120 130 120 310 {lab=ENB}
N 120 310 120 490 {lab=ENB}
N 120 310 220 310 {lab=ENB}
C {lab_wire.sym} 220 310 0 0 {name=l3 sig_type=std_logic lab=ENB}
N 220 310 360 310 {lab=ENB}
N 380 100 360 100 {lab=ENB}
N 360 100 360 310 {lab=ENB}
N 360 310 360 520 {lab=ENB}
N 360 520 380 520 {lab=ENB}
N 420 130 420 310 {lab=enable}
N 420 310 420 490 {lab=enable}
N 420 310 520 310 {lab=enable}
C {lab_pin.sym} 520 310 2 0 {name=l4 sig_type=std_logic lab=enable}
N 120 520 120 550 {lab=VSS}
N 120 550 120 620 {lab=VSS}
N 420 520 420 550 {lab=VSS}
N 420 550 420 620 {lab=VSS}
N 40 620 120 620 {lab=VSS}
N 120 620 420 620 {lab=VSS}
C {lab_pin.sym} 40 620 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {start-up} 620 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 100 0 0 {name=M29 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {presets kick to VDD while disabled} 710 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 100 0 0 {name=l6 sig_type=std_logic lab=enable}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 2 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {holds kick near VDD during a supply ramp} 910 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 500 0 1 {name=M30 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {W/L 4 clears kick once the core conducts} 760 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 240 0 0 {name=M31 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {W/L 1/38 limits the kick at ff 1.98 V} 1210 268 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 360 0 0 {name=M32 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {blocks the kick while disabled} 1210 388 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 360 0 0 {name=l7 sig_type=std_logic lab=enable}
N 420 0 700 0 {lab=VDD}
N 700 0 900 0 {lab=VDD}
N 700 0 700 70 {lab=VDD}
N 700 70 700 100 {lab=VDD}
N 900 0 900 70 {lab=VDD}
N 700 130 700 240 {lab=kick}
N 700 240 700 470 {lab=kick}
N 700 240 800 240 {lab=kick}
C {lab_wire.sym} 800 240 0 0 {name=l8 sig_type=std_logic lab=kick}
N 800 240 900 240 {lab=kick}
N 900 130 900 240 {lab=kick}
N 900 240 1080 240 {lab=kick}
N 1120 270 1120 300 {lab=kick_tail}
C {lab_wire.sym} 1120 300 0 0 {name=l9 sig_type=std_logic lab=kick_tail}
N 1120 300 1120 330 {lab=kick_tail}
N 1120 240 1200 240 {lab=VSS}
C {lab_pin.sym} 1200 240 2 0 {name=l10 sig_type=std_logic lab=VSS}
N 1120 360 1200 360 {lab=VSS}
C {lab_pin.sym} 1200 360 2 0 {name=l11 sig_type=std_logic lab=VSS}
N 700 500 700 530 {lab=VSS}
N 700 530 700 620 {lab=VSS}
N 420 620 700 620 {lab=VSS}
N 1120 390 1120 440 {lab=ngate}
N 740 440 1120 440 {lab=ngate}
N 740 440 740 500 {lab=ngate}
N 1120 440 1400 440 {lab=ngate}
C {lab_wire.sym} 1400 440 0 0 {name=l12 sig_type=std_logic lab=ngate}
N 1400 440 1720 440 {lab=ngate}
N 1120 210 1120 160 {lab=pgate}
N 1120 160 1320 160 {lab=pgate}
N 1320 160 1440 160 {lab=pgate}
C {lab_wire.sym} 1440 160 0 0 {name=l13 sig_type=std_logic lab=pgate}
N 1440 160 1560 160 {lab=pgate}
T {power down} 1240 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=M21 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, regular Vt for low leakage} 1330 175 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 100 0 0 {name=l14 sig_type=std_logic lab=enable}
N 900 0 1320 0 {lab=VDD}
N 1320 0 1320 70 {lab=VDD}
N 1320 70 1320 100 {lab=VDD}
N 1320 130 1320 160 {lab=pgate}
T {beta multiplier core} 1500 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 100 0 1 {name=M4 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same as M3} 1490 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 100 0 0 {name=M3 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {W/L 1/4 at L 16: core current rests on this match} 1830 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 300 0 1 {name=M6 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {same as M5, equal drains on M1 and M2} 1370 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 300 0 0 {name=M5 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {wide for low Vgs, ss 1.62 V headroom} 1830 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 500 0 1 {name=M2 W=2 L=8 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {16 units, K = 16} 1340 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 500 0 0 {name=M1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {unit, L 8 for output matching} 1830 540 0 0 0.2 0.2 {}
N 1320 0 1560 0 {lab=VDD}
N 1560 0 1800 0 {lab=VDD}
N 1560 0 1560 70 {lab=VDD}
N 1560 70 1560 100 {lab=VDD}
N 1800 0 1800 70 {lab=VDD}
N 1800 70 1800 100 {lab=VDD}
N 1560 130 1560 160 {lab=pgate}
N 1560 160 1560 200 {lab=pgate}
N 1560 200 1560 270 {lab=pgate}
N 1560 200 1640 200 {lab=pgate}
N 1640 200 1640 100 {lab=pgate}
N 1600 100 1640 100 {lab=pgate}
N 1640 100 1760 100 {lab=pgate}
N 1800 130 1800 180 {lab=cascode}
N 1800 180 1800 230 {lab=cascode}
N 1800 230 1800 270 {lab=cascode}
N 1800 230 1720 230 {lab=cascode}
N 1720 230 1720 300 {lab=cascode}
N 1600 300 1720 300 {lab=cascode}
N 1720 300 1760 300 {lab=cascode}
N 1560 330 1560 400 {lab=core_mid}
C {lab_wire.sym} 1560 400 0 0 {name=l15 sig_type=std_logic lab=core_mid}
N 1560 400 1560 470 {lab=core_mid}
N 1800 330 1800 380 {lab=ngate}
N 1800 380 1800 440 {lab=ngate}
N 1800 440 1800 470 {lab=ngate}
N 1800 440 1720 440 {lab=ngate}
N 1720 440 1720 500 {lab=ngate}
N 1600 500 1720 500 {lab=ngate}
N 1720 500 1760 500 {lab=ngate}
N 1560 300 1480 300 {lab=VSS}
C {lab_pin.sym} 1480 300 0 0 {name=l16 sig_type=std_logic lab=VSS}
N 1800 300 1880 300 {lab=VSS}
C {lab_pin.sym} 1880 300 2 0 {name=l17 sig_type=std_logic lab=VSS}
N 1560 500 1480 500 {lab=VSS}
C {lab_pin.sym} 1480 500 0 0 {name=l18 sig_type=std_logic lab=VSS}
N 1800 500 1800 530 {lab=VSS}
N 1800 530 1800 620 {lab=VSS}
N 1560 530 1560 550 {lab=degeneration}
C {lab_wire.sym} 1560 550 0 0 {name=l19 sig_type=std_logic lab=degeneration}
N 1560 550 1560 570 {lab=degeneration}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 600 0 0 {name=R1 L=228 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1540 600 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {one of eight, about 230 kOhm} 1340 595 0 0 0.2 0.2 {}
N 1560 630 1560 640 {lab=resistor1}
C {lab_wire.sym} 1560 640 0 0 {name=l21 sig_type=std_logic lab=resistor1}
N 1560 640 1560 650 {lab=resistor1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 680 0 0 {name=R2 L=228 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1540 680 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {one of eight, about 230 kOhm} 1340 675 0 0 0.2 0.2 {}
N 1560 710 1560 720 {lab=resistor2}
C {lab_wire.sym} 1560 720 0 0 {name=l23 sig_type=std_logic lab=resistor2}
N 1560 720 1560 730 {lab=resistor2}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 760 0 0 {name=R3 L=228 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1540 760 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {one of eight, about 230 kOhm} 1340 755 0 0 0.2 0.2 {}
N 1560 790 1560 800 {lab=resistor3}
C {lab_wire.sym} 1560 800 0 0 {name=l25 sig_type=std_logic lab=resistor3}
N 1560 800 1560 810 {lab=resistor3}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 840 0 0 {name=R4 L=228 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1540 840 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {one of eight, about 230 kOhm} 1340 835 0 0 0.2 0.2 {}
N 1560 870 1560 880 {lab=resistor4}
C {lab_wire.sym} 1560 880 0 0 {name=l27 sig_type=std_logic lab=resistor4}
N 1560 880 1560 890 {lab=resistor4}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 920 0 0 {name=R5 L=228 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1540 920 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {one of eight, about 230 kOhm} 1340 915 0 0 0.2 0.2 {}
N 1560 950 1560 960 {lab=resistor5}
C {lab_wire.sym} 1560 960 0 0 {name=l29 sig_type=std_logic lab=resistor5}
N 1560 960 1560 970 {lab=resistor5}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 1000 0 0 {name=R6 L=228 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1540 1000 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {one of eight, about 230 kOhm} 1340 995 0 0 0.2 0.2 {}
N 1560 1030 1560 1040 {lab=resistor6}
C {lab_wire.sym} 1560 1040 0 0 {name=l31 sig_type=std_logic lab=resistor6}
N 1560 1040 1560 1050 {lab=resistor6}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 1080 0 0 {name=R7 L=228 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1540 1080 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {one of eight, about 230 kOhm} 1340 1075 0 0 0.2 0.2 {}
N 1560 1110 1560 1120 {lab=resistor7}
C {lab_wire.sym} 1560 1120 0 0 {name=l33 sig_type=std_logic lab=resistor7}
N 1560 1120 1560 1130 {lab=resistor7}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 1160 0 0 {name=R8 L=228 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1540 1160 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {one of eight, about 230 kOhm} 1340 1155 0 0 0.2 0.2 {}
N 1560 1190 1560 1260 {lab=VSS}
N 1480 1260 1560 1260 {lab=VSS}
C {lab_pin.sym} 1480 1260 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {R is about 1.8 MOhm for 50 nA at tt} 1340 1290 0 0 0.2 0.2 {}
T {power down} 2040 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 300 0 0 {name=M23 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, regular Vt} 2110 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 300 0 0 {name=l36 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 2240 500 0 0 {name=M22 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, regular Vt} 2270 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 500 0 0 {name=l37 sig_type=std_logic lab=ENB}
N 1800 180 1950 180 {lab=cascode}
C {lab_wire.sym} 1950 180 0 0 {name=l38 sig_type=std_logic lab=cascode}
N 1950 180 2100 180 {lab=cascode}
N 2100 180 2100 270 {lab=cascode}
N 2100 300 2100 330 {lab=VSS}
N 2100 330 2100 620 {lab=VSS}
N 1800 380 1950 380 {lab=ngate}
C {lab_wire.sym} 1950 380 0 0 {name=l39 sig_type=std_logic lab=ngate}
N 1950 380 2260 380 {lab=ngate}
N 2260 380 2260 470 {lab=ngate}
N 2260 500 2260 530 {lab=VSS}
N 2260 530 2260 620 {lab=VSS}
C {lab_pin.sym} 1720 620 0 0 {name=l40 sig_type=std_logic lab=VSS}
N 1720 620 1800 620 {lab=VSS}
N 1800 620 2100 620 {lab=VSS}
N 2100 620 2260 620 {lab=VSS}
T {cascoded outputs} 2440 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 300 0 0 {name=M9 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matches M5, tail at the M1 drain voltage} 2510 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2480 500 0 0 {name=M10 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {one unit, 50 nA} 2530 545 0 0 0.2 0.2 {}
N 2100 180 2460 180 {lab=cascode}
N 2460 180 2460 300 {lab=cascode}
N 2260 380 2460 380 {lab=ngate}
N 2460 380 2460 500 {lab=ngate}
N 2500 270 2500 230 {lab=IB_PRE}
C {lab_pin.sym} 2500 230 0 1 {name=l41 sig_type=std_logic lab=IB_PRE}
N 2500 330 2500 420 {lab=pre_tail}
C {lab_wire.sym} 2500 420 0 1 {name=l42 sig_type=std_logic lab=pre_tail}
N 2500 420 2500 470 {lab=pre_tail}
N 2500 300 2580 300 {lab=VSS}
C {lab_pin.sym} 2580 300 2 0 {name=l43 sig_type=std_logic lab=VSS}
N 2500 500 2500 530 {lab=VSS}
N 2500 530 2500 620 {lab=VSS}
N 2260 620 2500 620 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 300 0 0 {name=M11 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matches M5, tail at the M1 drain voltage} 2770 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 500 0 0 {name=M12 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {one unit, 50 nA} 2790 545 0 0 0.2 0.2 {}
N 2460 180 2720 180 {lab=cascode}
N 2720 180 2720 300 {lab=cascode}
N 2460 380 2720 380 {lab=ngate}
N 2720 380 2720 500 {lab=ngate}
N 2760 270 2760 230 {lab=IB_VGA}
C {lab_pin.sym} 2760 230 0 1 {name=l44 sig_type=std_logic lab=IB_VGA}
N 2760 330 2760 420 {lab=vga_tail}
C {lab_wire.sym} 2760 420 0 1 {name=l45 sig_type=std_logic lab=vga_tail}
N 2760 420 2760 470 {lab=vga_tail}
N 2760 300 2840 300 {lab=VSS}
C {lab_pin.sym} 2840 300 2 0 {name=l46 sig_type=std_logic lab=VSS}
N 2760 500 2760 530 {lab=VSS}
N 2760 530 2760 620 {lab=VSS}
N 2500 620 2760 620 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 300 0 0 {name=M13 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matches M5, tail at the M1 drain voltage} 3030 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 500 0 0 {name=M14 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {one unit, 50 nA} 3050 545 0 0 0.2 0.2 {}
N 2720 180 2980 180 {lab=cascode}
N 2980 180 2980 300 {lab=cascode}
N 2720 380 2980 380 {lab=ngate}
N 2980 380 2980 500 {lab=ngate}
N 3020 270 3020 230 {lab=IB_RECT}
C {lab_pin.sym} 3020 230 0 1 {name=l47 sig_type=std_logic lab=IB_RECT}
N 3020 330 3020 420 {lab=rect_tail}
C {lab_wire.sym} 3020 420 0 1 {name=l48 sig_type=std_logic lab=rect_tail}
N 3020 420 3020 470 {lab=rect_tail}
N 3020 300 3100 300 {lab=VSS}
C {lab_pin.sym} 3100 300 2 0 {name=l49 sig_type=std_logic lab=VSS}
N 3020 500 3020 530 {lab=VSS}
N 3020 530 3020 620 {lab=VSS}
N 2760 620 3020 620 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3260 300 0 0 {name=M15 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matches M5, tail at the M1 drain voltage} 3290 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3260 500 0 0 {name=M16 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {one unit, 50 nA} 3310 545 0 0 0.2 0.2 {}
N 2980 180 3240 180 {lab=cascode}
N 3240 180 3240 300 {lab=cascode}
N 2980 380 3240 380 {lab=ngate}
N 3240 380 3240 500 {lab=ngate}
N 3280 270 3280 230 {lab=IB_PK}
C {lab_pin.sym} 3280 230 0 1 {name=l50 sig_type=std_logic lab=IB_PK}
N 3280 330 3280 420 {lab=pk_tail}
C {lab_wire.sym} 3280 420 0 1 {name=l51 sig_type=std_logic lab=pk_tail}
N 3280 420 3280 470 {lab=pk_tail}
N 3280 300 3360 300 {lab=VSS}
C {lab_pin.sym} 3360 300 2 0 {name=l52 sig_type=std_logic lab=VSS}
N 3280 500 3280 530 {lab=VSS}
N 3280 530 3280 620 {lab=VSS}
N 3020 620 3280 620 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3520 300 0 0 {name=M17 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matches M5, tail at the M1 drain voltage} 3550 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3520 500 0 0 {name=M18 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {one unit, 50 nA} 3570 545 0 0 0.2 0.2 {}
N 3240 180 3500 180 {lab=cascode}
N 3500 180 3500 300 {lab=cascode}
N 3240 380 3500 380 {lab=ngate}
N 3500 380 3500 500 {lab=ngate}
N 3540 270 3540 230 {lab=IB_CTRL}
C {lab_pin.sym} 3540 230 0 1 {name=l53 sig_type=std_logic lab=IB_CTRL}
N 3540 330 3540 420 {lab=ctrl_tail}
C {lab_wire.sym} 3540 420 0 1 {name=l54 sig_type=std_logic lab=ctrl_tail}
N 3540 420 3540 470 {lab=ctrl_tail}
N 3540 300 3620 300 {lab=VSS}
C {lab_pin.sym} 3620 300 2 0 {name=l55 sig_type=std_logic lab=VSS}
N 3540 500 3540 530 {lab=VSS}
N 3540 530 3540 620 {lab=VSS}
N 3280 620 3540 620 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3780 300 0 0 {name=M19 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {matches M5, tail at the M1 drain voltage} 3810 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3780 500 0 0 {name=M20 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {one unit, 50 nA} 3830 545 0 0 0.2 0.2 {}
N 3500 180 3760 180 {lab=cascode}
N 3760 180 3760 300 {lab=cascode}
N 3500 380 3760 380 {lab=ngate}
N 3760 380 3760 500 {lab=ngate}
N 3800 270 3800 230 {lab=IB_SL}
C {lab_pin.sym} 3800 230 0 1 {name=l56 sig_type=std_logic lab=IB_SL}
N 3800 330 3800 420 {lab=sl_tail}
C {lab_wire.sym} 3800 420 0 1 {name=l57 sig_type=std_logic lab=sl_tail}
N 3800 420 3800 470 {lab=sl_tail}
N 3800 300 3880 300 {lab=VSS}
C {lab_pin.sym} 3880 300 2 0 {name=l58 sig_type=std_logic lab=VSS}
N 3800 500 3800 530 {lab=VSS}
N 3800 530 3800 620 {lab=VSS}
N 3540 620 3800 620 {lab=VSS}
T {input common mode} 4100 -200 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4180 100 0 0 {name=M7 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same as M3} 4230 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 4160 100 0 0 {name=l59 sig_type=std_logic lab=pgate}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4180 500 0 0 {name=M8 W=3.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {W/L sets VCMI near 0.38 V at tt} 4230 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 400 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
T {2 pF at about 2 fF/um2} 4420 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4580 500 0 0 {name=M24 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {empties C1 in well under 1 us} 4610 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 4560 500 0 0 {name=l60 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 4100 0 0 0 {name=l61 sig_type=std_logic lab=VDD}
N 4100 0 4200 0 {lab=VDD}
N 4200 0 4200 70 {lab=VDD}
N 4200 70 4200 100 {lab=VDD}
N 4200 130 4200 310 {lab=VCMI}
N 4200 310 4200 420 {lab=VCMI}
N 4200 420 4200 470 {lab=VCMI}
N 4200 420 4160 420 {lab=VCMI}
N 4160 420 4160 500 {lab=VCMI}
N 4200 310 4400 310 {lab=VCMI}
N 4400 310 4400 370 {lab=VCMI}
N 4400 310 4600 310 {lab=VCMI}
N 4600 310 4600 470 {lab=VCMI}
N 4600 310 4700 310 {lab=VCMI}
C {lab_pin.sym} 4700 310 2 0 {name=l62 sig_type=std_logic lab=VCMI}
N 4200 500 4200 530 {lab=VSS}
N 4200 530 4200 620 {lab=VSS}
N 4400 430 4400 620 {lab=VSS}
N 4600 500 4600 530 {lab=VSS}
N 4600 530 4600 620 {lab=VSS}
N 3800 620 4200 620 {lab=VSS}
N 4200 620 4400 620 {lab=VSS}
N 4400 620 4600 620 {lab=VSS}
T {wire load} 4860 -200 0 0 0.35 0.35 {}
C {capa.sym} 4900 300 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 4900 270 0 0 {name=l63 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 4900 330 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {capa.sym} 5060 300 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 5060 270 0 0 {name=l65 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 5060 330 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {capa.sym} 5220 300 0 0 {name=Cw3 m=1 value=3f}
C {lab_pin.sym} 5220 270 0 0 {name=l67 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 5220 330 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {capa.sym} 5380 300 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 5380 270 0 0 {name=l69 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 5380 330 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {capa.sym} 5540 300 0 0 {name=Cw5 m=1 value=3f}
C {lab_pin.sym} 5540 270 0 0 {name=l71 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 5540 330 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {capa.sym} 5700 300 0 0 {name=Cw6 m=1 value=2f}
C {lab_pin.sym} 5700 270 0 0 {name=l73 sig_type=std_logic lab=enable}
C {lab_pin.sym} 5700 330 0 0 {name=l74 sig_type=std_logic lab=VSS}
