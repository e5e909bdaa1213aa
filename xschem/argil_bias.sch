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
T {beta multiplier core} -40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=pgate}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=cascode}
C {lab_pin.sym} 20 0 0 1 {name=l15 lab=VDD}
T {W/L 1/4 at L 16: core current rests on this match} 100 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M4 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l17 lab=pgate}
C {lab_pin.sym} 520 30 0 1 {name=l18 lab=pgate}
C {lab_pin.sym} 520 0 0 1 {name=l19 lab=VDD}
T {same as M3} 600 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M5 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l20 lab=cascode}
C {lab_pin.sym} -20 300 0 0 {name=l21 lab=cascode}
C {lab_pin.sym} 20 330 0 1 {name=l22 lab=ngate}
C {lab_pin.sym} 20 300 0 1 {name=l23 lab=VSS}
T {wide for low Vgs, ss 1.62 V headroom} 100 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=M6 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l24 lab=pgate}
C {lab_pin.sym} 480 300 0 0 {name=l25 lab=cascode}
C {lab_pin.sym} 520 330 0 1 {name=l26 lab=core_mid}
C {lab_pin.sym} 520 300 0 1 {name=l27 lab=VSS}
T {same as M5, equal drains on M1 and M2} 600 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l28 lab=ngate}
C {lab_pin.sym} -20 600 0 0 {name=l29 lab=ngate}
C {lab_pin.sym} 20 630 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l31 lab=VSS}
T {unit, L 8 for output matching} 100 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=M2 W=2 L=8 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l32 lab=core_mid}
C {lab_pin.sym} 480 600 0 0 {name=l33 lab=ngate}
C {lab_pin.sym} 520 630 0 1 {name=l34 lab=degeneration}
C {lab_pin.sym} 520 600 0 1 {name=l35 lab=VSS}
T {16 units, K = 16} 600 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 960 0 0 {name=R1 L=228 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 930 0 1 {name=l36 lab=degeneration}
C {lab_pin.sym} 0 990 0 1 {name=l37 lab=resistor1}
C {lab_pin.sym} -20 960 0 0 {name=l38 lab=VSS}
T {one of eight, about 230 kOhm} -10 1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 250 960 0 0 {name=R2 L=228 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 250 930 0 1 {name=l39 lab=resistor1}
C {lab_pin.sym} 250 990 0 1 {name=l40 lab=resistor2}
C {lab_pin.sym} 230 960 0 0 {name=l41 lab=VSS}
T {one of eight, about 230 kOhm} 240 1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 960 0 0 {name=R3 L=228 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 930 0 1 {name=l42 lab=resistor2}
C {lab_pin.sym} 500 990 0 1 {name=l43 lab=resistor3}
C {lab_pin.sym} 480 960 0 0 {name=l44 lab=VSS}
T {one of eight, about 230 kOhm} 490 1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 960 0 0 {name=R4 L=228 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 750 930 0 1 {name=l45 lab=resistor3}
C {lab_pin.sym} 750 990 0 1 {name=l46 lab=resistor4}
C {lab_pin.sym} 730 960 0 0 {name=l47 lab=VSS}
T {one of eight, about 230 kOhm} 740 1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 960 0 0 {name=R5 L=228 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 930 0 1 {name=l48 lab=resistor4}
C {lab_pin.sym} 1000 990 0 1 {name=l49 lab=resistor5}
C {lab_pin.sym} 980 960 0 0 {name=l50 lab=VSS}
T {one of eight, about 230 kOhm} 990 1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1250 960 0 0 {name=R6 L=228 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1250 930 0 1 {name=l51 lab=resistor5}
C {lab_pin.sym} 1250 990 0 1 {name=l52 lab=resistor6}
C {lab_pin.sym} 1230 960 0 0 {name=l53 lab=VSS}
T {one of eight, about 230 kOhm} 1240 1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 960 0 0 {name=R7 L=228 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 930 0 1 {name=l54 lab=resistor6}
C {lab_pin.sym} 1500 990 0 1 {name=l55 lab=resistor7}
C {lab_pin.sym} 1480 960 0 0 {name=l56 lab=VSS}
T {one of eight, about 230 kOhm} 1490 1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1750 960 0 0 {name=R8 L=228 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1750 930 0 1 {name=l57 lab=resistor7}
C {lab_pin.sym} 1750 990 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1730 960 0 0 {name=l59 lab=VSS}
T {one of eight, about 230 kOhm} 1740 1015 0 0 0.2 0.2 {}
T {R is about 1.8 MOhm for 50 nA at tt} -40 1050 0 0 0.2 0.2 {}
T {input common mode} 1460 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M7 W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l61 lab=pgate}
C {lab_pin.sym} 1520 30 0 1 {name=l62 lab=VCMI}
C {lab_pin.sym} 1520 0 0 1 {name=l63 lab=VDD}
T {same as M3} 1600 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 600 0 0 {name=M8 W=3.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l64 lab=VCMI}
C {lab_pin.sym} 1480 600 0 0 {name=l65 lab=VCMI}
C {lab_pin.sym} 1520 630 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l67 lab=VSS}
T {W/L sets VCMI near 0.38 V at tt} 1600 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 1 {name=l68 lab=VCMI}
C {lab_pin.sym} 2000 630 0 1 {name=l69 lab=VSS}
T {2 pF at about 2 fF/um2} 1990 655 0 0 0.2 0.2 {}
T {cascoded outputs} -40 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=M9 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l70 lab=IB_PRE}
C {lab_pin.sym} -20 1500 0 0 {name=l71 lab=cascode}
C {lab_pin.sym} 20 1530 0 1 {name=l72 lab=pre_tail}
C {lab_pin.sym} 20 1500 0 1 {name=l73 lab=VSS}
T {matches M5, tail at the M1 drain voltage} 100 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=M10 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l74 lab=pre_tail}
C {lab_pin.sym} -20 1800 0 0 {name=l75 lab=ngate}
C {lab_pin.sym} 20 1830 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l77 lab=VSS}
T {one unit, 50 nA} 100 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1500 0 0 {name=M11 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1470 0 1 {name=l78 lab=IB_VGA}
C {lab_pin.sym} 480 1500 0 0 {name=l79 lab=cascode}
C {lab_pin.sym} 520 1530 0 1 {name=l80 lab=vga_tail}
C {lab_pin.sym} 520 1500 0 1 {name=l81 lab=VSS}
T {matches M5, tail at the M1 drain voltage} 600 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1800 0 0 {name=M12 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l82 lab=vga_tail}
C {lab_pin.sym} 480 1800 0 0 {name=l83 lab=ngate}
C {lab_pin.sym} 520 1830 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 520 1800 0 1 {name=l85 lab=VSS}
T {one unit, 50 nA} 600 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1500 0 0 {name=M13 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l86 lab=IB_RECT}
C {lab_pin.sym} 980 1500 0 0 {name=l87 lab=cascode}
C {lab_pin.sym} 1020 1530 0 1 {name=l88 lab=rect_tail}
C {lab_pin.sym} 1020 1500 0 1 {name=l89 lab=VSS}
T {matches M5, tail at the M1 drain voltage} 1100 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1800 0 0 {name=M14 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l90 lab=rect_tail}
C {lab_pin.sym} 980 1800 0 0 {name=l91 lab=ngate}
C {lab_pin.sym} 1020 1830 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1020 1800 0 1 {name=l93 lab=VSS}
T {one unit, 50 nA} 1100 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1500 0 0 {name=M15 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l94 lab=IB_PK}
C {lab_pin.sym} 1480 1500 0 0 {name=l95 lab=cascode}
C {lab_pin.sym} 1520 1530 0 1 {name=l96 lab=pk_tail}
C {lab_pin.sym} 1520 1500 0 1 {name=l97 lab=VSS}
T {matches M5, tail at the M1 drain voltage} 1600 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1800 0 0 {name=M16 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l98 lab=pk_tail}
C {lab_pin.sym} 1480 1800 0 0 {name=l99 lab=ngate}
C {lab_pin.sym} 1520 1830 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 1520 1800 0 1 {name=l101 lab=VSS}
T {one unit, 50 nA} 1600 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1500 0 0 {name=M17 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l102 lab=IB_CTRL}
C {lab_pin.sym} 1980 1500 0 0 {name=l103 lab=cascode}
C {lab_pin.sym} 2020 1530 0 1 {name=l104 lab=ctrl_tail}
C {lab_pin.sym} 2020 1500 0 1 {name=l105 lab=VSS}
T {matches M5, tail at the M1 drain voltage} 2100 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1800 0 0 {name=M18 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l106 lab=ctrl_tail}
C {lab_pin.sym} 1980 1800 0 0 {name=l107 lab=ngate}
C {lab_pin.sym} 2020 1830 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 2020 1800 0 1 {name=l109 lab=VSS}
T {one unit, 50 nA} 2100 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1500 0 0 {name=M19 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1470 0 1 {name=l110 lab=IB_SL}
C {lab_pin.sym} 2480 1500 0 0 {name=l111 lab=cascode}
C {lab_pin.sym} 2520 1530 0 1 {name=l112 lab=sl_tail}
C {lab_pin.sym} 2520 1500 0 1 {name=l113 lab=VSS}
T {matches M5, tail at the M1 drain voltage} 2600 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1800 0 0 {name=M20 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1770 0 1 {name=l114 lab=sl_tail}
C {lab_pin.sym} 2480 1800 0 0 {name=l115 lab=ngate}
C {lab_pin.sym} 2520 1830 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 2520 1800 0 1 {name=l117 lab=VSS}
T {one unit, 50 nA} 2600 1775 0 0 0.2 0.2 {}
T {power down} 2960 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M21 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=l119 lab=enable}
C {lab_pin.sym} 3020 30 0 1 {name=l120 lab=pgate}
C {lab_pin.sym} 3020 0 0 1 {name=l121 lab=VDD}
T {minimum, regular Vt for low leakage} 3100 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=M22 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l122 lab=ngate}
C {lab_pin.sym} 2980 300 0 0 {name=l123 lab=ENB}
C {lab_pin.sym} 3020 330 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 3020 300 0 1 {name=l125 lab=VSS}
T {minimum, regular Vt} 3100 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 300 0 0 {name=M23 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 270 0 1 {name=l126 lab=cascode}
C {lab_pin.sym} 3480 300 0 0 {name=l127 lab=ENB}
C {lab_pin.sym} 3520 330 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 3520 300 0 1 {name=l129 lab=VSS}
T {minimum, regular Vt} 3600 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 300 0 0 {name=M24 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 270 0 1 {name=l130 lab=VCMI}
C {lab_pin.sym} 3980 300 0 0 {name=l131 lab=ENB}
C {lab_pin.sym} 4020 330 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 4020 300 0 1 {name=l133 lab=VSS}
T {empties C1 in well under 1 us} 4100 275 0 0 0.2 0.2 {}
T {enable buffer} 2960 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 900 0 0 {name=M25 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 870 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 2980 900 0 0 {name=l135 lab=EN}
C {lab_pin.sym} 3020 930 0 1 {name=l136 lab=ENB}
C {lab_pin.sym} 3020 900 0 1 {name=l137 lab=VDD}
T {drives 100 fF of switch gates} 3100 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=M26 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 1 {name=l138 lab=ENB}
C {lab_pin.sym} 2980 1200 0 0 {name=l139 lab=EN}
C {lab_pin.sym} 3020 1230 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 3020 1200 0 1 {name=l141 lab=VSS}
T {L 0.5 for low leakage} 3100 1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 900 0 0 {name=M27 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 870 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 3480 900 0 0 {name=l143 lab=ENB}
C {lab_pin.sym} 3520 930 0 1 {name=l144 lab=enable}
C {lab_pin.sym} 3520 900 0 1 {name=l145 lab=VDD}
T {local gates only} 3600 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1200 0 0 {name=M28 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1170 0 1 {name=l146 lab=enable}
C {lab_pin.sym} 3480 1200 0 0 {name=l147 lab=ENB}
C {lab_pin.sym} 3520 1230 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 3520 1200 0 1 {name=l149 lab=VSS}
T {local gates only} 3600 1175 0 0 0.2 0.2 {}
T {start-up} 4460 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 0 0 0 {name=M29 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 4480 0 0 0 {name=l151 lab=enable}
C {lab_pin.sym} 4520 30 0 1 {name=l152 lab=kick}
C {lab_pin.sym} 4520 0 0 1 {name=l153 lab=VDD}
T {presets kick to VDD while disabled} 4600 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 0 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5000 -30 0 1 {name=l154 lab=kick}
C {lab_pin.sym} 5000 30 0 1 {name=l155 lab=VDD}
T {holds kick near VDD during a supply ramp} 4990 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 300 0 0 {name=M30 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 270 0 1 {name=l156 lab=kick}
C {lab_pin.sym} 4480 300 0 0 {name=l157 lab=ngate}
C {lab_pin.sym} 4520 330 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 4520 300 0 1 {name=l159 lab=VSS}
T {W/L 4 clears kick once the core conducts} 4600 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 600 0 0 {name=M31 W=0.42 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 570 0 1 {name=l160 lab=pgate}
C {lab_pin.sym} 4480 600 0 0 {name=l161 lab=kick}
C {lab_pin.sym} 4520 630 0 1 {name=l162 lab=kick_tail}
C {lab_pin.sym} 4520 600 0 1 {name=l163 lab=VSS}
T {W/L 1/38 limits the kick at ff 1.98 V} 4600 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 900 0 0 {name=M32 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 870 0 1 {name=l164 lab=kick_tail}
C {lab_pin.sym} 4480 900 0 0 {name=l165 lab=enable}
C {lab_pin.sym} 4520 930 0 1 {name=l166 lab=ngate}
C {lab_pin.sym} 4520 900 0 1 {name=l167 lab=VSS}
T {blocks the kick while disabled} 4600 875 0 0 0.2 0.2 {}
T {wire load} -40 2200 0 0 0.2 0.2 {}
C {capa.sym} 0 2400 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 0 2370 0 1 {name=l168 lab=ngate}
C {lab_pin.sym} 0 2430 0 1 {name=l169 lab=VSS}
C {capa.sym} 200 2400 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 200 2370 0 1 {name=l170 lab=cascode}
C {lab_pin.sym} 200 2430 0 1 {name=l171 lab=VSS}
C {capa.sym} 400 2400 0 0 {name=Cw3 m=1 value=3f}
C {lab_pin.sym} 400 2370 0 1 {name=l172 lab=pgate}
C {lab_pin.sym} 400 2430 0 1 {name=l173 lab=VSS}
C {capa.sym} 600 2400 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 600 2370 0 1 {name=l174 lab=ENB}
C {lab_pin.sym} 600 2430 0 1 {name=l175 lab=VSS}
C {capa.sym} 800 2400 0 0 {name=Cw5 m=1 value=3f}
C {lab_pin.sym} 800 2370 0 1 {name=l176 lab=VCMI}
C {lab_pin.sym} 800 2430 0 1 {name=l177 lab=VSS}
C {capa.sym} 1000 2400 0 0 {name=Cw6 m=1 value=2f}
C {lab_pin.sym} 1000 2370 0 1 {name=l178 lab=enable}
C {lab_pin.sym} 1000 2430 0 1 {name=l179 lab=VSS}
