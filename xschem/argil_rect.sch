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
T {local enable and preset} 0 -40 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=Mi1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 80 0 0 {name=lMi1g sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 50 0 0 {name=lMi1d sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 80 0 0 {name=lMi1b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 110 0 0 {name=lMi1s sig_type=std_logic lab=VSS}
T {minimum inverter} 60 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 80 0 0 {name=Mi2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 80 0 0 {name=lMi2g sig_type=std_logic lab=ENB}
C {lab_pin.sym} 480 50 0 0 {name=lMi2s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 80 0 0 {name=lMi2b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 110 0 0 {name=lMi2d sig_type=std_logic lab=EN}
T {minimum inverter} 520 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 80 0 0 {name=Mi3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 80 0 0 {name=lMi3g sig_type=std_logic lab=PRE}
C {lab_pin.sym} 940 50 0 0 {name=lMi3d sig_type=std_logic lab=PREB}
C {lab_pin.sym} 940 80 0 0 {name=lMi3b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 110 0 0 {name=lMi3s sig_type=std_logic lab=VSS}
T {minimum inverter} 980 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 80 0 0 {name=Mi4 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 80 0 0 {name=lMi4g sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1400 50 0 0 {name=lMi4s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 80 0 0 {name=lMi4b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 110 0 0 {name=lMi4d sig_type=std_logic lab=PREB}
T {minimum inverter} 1440 120 0 0 0.15 0.15 {}
T {bias mirror} 0 280 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Mb W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=lMbg sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 370 0 0 {name=lMbs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=lMbb sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=lMbd sig_type=std_logic lab=IB}
T {50 nA reference diode, the PMOS unit} 60 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 400 0 0 {name=Mpd1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 400 0 0 {name=lMpd1g sig_type=std_logic lab=EN}
C {lab_pin.sym} 480 370 0 0 {name=lMpd1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 400 0 0 {name=lMpd1b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 430 0 0 {name=lMpd1d sig_type=std_logic lab=IB}
T {power-down} 520 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 400 0 0 {name=Mb2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 400 0 0 {name=lMb2g sig_type=std_logic lab=IB}
C {lab_pin.sym} 940 370 0 0 {name=lMb2s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 400 0 0 {name=lMb2b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 430 0 0 {name=lMb2d sig_type=std_logic lab=NB}
T {100 nA into the NMOS reference with XMb3} 980 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 520 0 0 {name=Mb3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 520 0 0 {name=lMb3g sig_type=std_logic lab=IB}
C {lab_pin.sym} 940 490 0 0 {name=lMb3s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 520 0 0 {name=lMb3b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 550 0 0 {name=lMb3d sig_type=std_logic lab=NB}
T {second unit, so the tail carries 600 nA} 980 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 400 0 0 {name=Mnb W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 400 0 0 {name=lMnbg sig_type=std_logic lab=NB}
C {lab_pin.sym} 1400 370 0 0 {name=lMnbd sig_type=std_logic lab=NB}
C {lab_pin.sym} 1400 400 0 0 {name=lMnbb sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 430 0 0 {name=lMnbs sig_type=std_logic lab=VSS}
T {NMOS reference diode, the tail unit} 1440 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 400 0 0 {name=Mpd2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 400 0 0 {name=lMpd2g sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1860 370 0 0 {name=lMpd2d sig_type=std_logic lab=NB}
C {lab_pin.sym} 1860 400 0 0 {name=lMpd2b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 430 0 0 {name=lMpd2s sig_type=std_logic lab=VSS}
T {power-down} 1900 440 0 0 0.15 0.15 {}
T {input stage, resistor-degenerated, DC-blocked} 0 600 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 760 0 0 {name=Ci1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 730 0 0 {name=lCi1a sig_type=std_logic lab=INP}
C {lab_pin.sym} 200 790 0 0 {name=lCi1b sig_type=std_logic lab=GP}
T {53 fF, inside the VGA node budget} 60 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 760 0 0 {name=R1 L=1080 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 730 0 0 {name=lR1p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 760 0 0 {name=lR1b sig_type=std_logic lab=VSS}
T {1 Mohm load, 300 mV drop} 420 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 900 0 0 {name=M1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 900 0 0 {name=lM1g sig_type=std_logic lab=GP}
C {lab_pin.sym} 400 900 0 0 {name=lM1b sig_type=std_logic lab=VSS}
T {small gate against the 53 fF divider} 180 940 0 0 0.15 0.15 {}
N 400 790 400 870 {lab=ON}
C {lab_pin.sym} 400 830 0 0 {name=lON sig_type=std_logic lab=ON}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 760 0 0 {name=R2 L=1080 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 730 0 0 {name=lR2p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 760 0 0 {name=lR2b sig_type=std_logic lab=VSS}
T {matched to XR1} 1020 720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 900 0 1 {name=M2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 900 0 1 {name=lM2g sig_type=std_logic lab=GN}
C {lab_pin.sym} 1000 900 0 1 {name=lM2b sig_type=std_logic lab=VSS}
T {matched to XM1} 1060 940 0 0 0.15 0.15 {}
N 1000 790 1000 870 {lab=OP}
C {lab_pin.sym} 1000 830 0 1 {name=lOP sig_type=std_logic lab=OP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 760 0 0 {name=Ci2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 730 0 0 {name=lCi2a sig_type=std_logic lab=INN}
C {lab_pin.sym} 1200 790 0 0 {name=lCi2b sig_type=std_logic lab=GN}
T {matched to XCi1} 1220 820 0 0 0.15 0.15 {}
N 400 930 400 960 {lab=SN}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 990 0 0 {name=R5 L=1080 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 380 990 0 0 {name=lR5b sig_type=std_logic lab=VSS}
N 400 960 260 960 {lab=SN}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 990 0 0 {name=R3 L=1080 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 240 990 0 0 {name=lR3b sig_type=std_logic lab=VSS}
N 260 1020 400 1020 {lab=T}
T {source, two units in parallel:} 420 975 0 0 0.15 0.15 {}
T {0.5 Mohm against 1/gm of about 0.1 Mohm,} 420 990 0 0 0.15 0.15 {}
T {so the resistors set the transconductance} 420 1005 0 0 0.15 0.15 {}
N 1000 930 1000 960 {lab=SP}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 990 0 0 {name=R6 L=1080 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 980 990 0 0 {name=lR6b sig_type=std_logic lab=VSS}
N 1000 960 1140 960 {lab=SP}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 990 0 0 {name=R4 L=1080 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 990 0 0 {name=lR4b sig_type=std_logic lab=VSS}
N 1000 1020 1140 1020 {lab=T}
T {matched to XR5 and XR3} 1160 980 0 0 0.15 0.15 {}
N 400 1020 400 1040 {lab=T}
N 400 1040 1000 1040 {lab=T}
N 1000 1020 1000 1040 {lab=T}
C {lab_pin.sym} 700 1040 0 0 {name=lT sig_type=std_logic lab=T}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=Mt1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=lMt1g sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 1070 0 0 {name=lMt1d sig_type=std_logic lab=T}
C {lab_pin.sym} 20 1100 0 0 {name=lMt1b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1130 0 0 {name=lMt1s sig_type=std_logic lab=VSS}
T {six tail units, 600 nA} 0 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 230 1100 0 0 {name=Mt2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 210 1100 0 0 {name=lMt2g sig_type=std_logic lab=NB}
C {lab_pin.sym} 250 1070 0 0 {name=lMt2d sig_type=std_logic lab=T}
C {lab_pin.sym} 250 1100 0 0 {name=lMt2b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 250 1130 0 0 {name=lMt2s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 1100 0 0 {name=Mt3 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1100 0 0 {name=lMt3g sig_type=std_logic lab=NB}
C {lab_pin.sym} 480 1070 0 0 {name=lMt3d sig_type=std_logic lab=T}
C {lab_pin.sym} 480 1100 0 0 {name=lMt3b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1130 0 0 {name=lMt3s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 690 1100 0 0 {name=Mt4 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 1100 0 0 {name=lMt4g sig_type=std_logic lab=NB}
C {lab_pin.sym} 710 1070 0 0 {name=lMt4d sig_type=std_logic lab=T}
C {lab_pin.sym} 710 1100 0 0 {name=lMt4b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 710 1130 0 0 {name=lMt4s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 1100 0 0 {name=Mt5 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1100 0 0 {name=lMt5g sig_type=std_logic lab=NB}
C {lab_pin.sym} 940 1070 0 0 {name=lMt5d sig_type=std_logic lab=T}
C {lab_pin.sym} 940 1100 0 0 {name=lMt5b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1130 0 0 {name=lMt5s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 1100 0 0 {name=Mt6 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1130 1100 0 0 {name=lMt6g sig_type=std_logic lab=NB}
C {lab_pin.sym} 1170 1070 0 0 {name=lMt6d sig_type=std_logic lab=T}
C {lab_pin.sym} 1170 1100 0 0 {name=lMt6b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1170 1130 0 0 {name=lMt6s sig_type=std_logic lab=VSS}
T {gate bias: each output feeds its own gate through a pseudo-resistor, so the stage holds its own common mode and its offset stays near unity gain} 0 1240 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1360 0 0 {name=Mf1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1360 0 0 {name=lMf1g sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 1330 0 0 {name=lMf1s sig_type=std_logic lab=F1}
C {lab_pin.sym} 20 1360 0 0 {name=lMf1b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1390 0 0 {name=lMf1d sig_type=std_logic lab=GP}
T {back-to-back diodes, tens of Gohm} 60 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1360 0 0 {name=Mf2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1360 0 0 {name=lMf2g sig_type=std_logic lab=F1}
C {lab_pin.sym} 480 1330 0 0 {name=lMf2s sig_type=std_logic lab=F1}
C {lab_pin.sym} 480 1360 0 0 {name=lMf2b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1390 0 0 {name=lMf2d sig_type=std_logic lab=ON}
T {second half of the pseudo-resistor} 520 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1360 0 0 {name=Mh1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1360 0 0 {name=lMh1g sig_type=std_logic lab=PREB}
C {lab_pin.sym} 940 1330 0 0 {name=lMh1s sig_type=std_logic lab=ON}
C {lab_pin.sym} 940 1360 0 0 {name=lMh1b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 1390 0 0 {name=lMh1d sig_type=std_logic lab=GP}
T {holds the gate at its operating point during preset} 980 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1360 0 1 {name=Mh2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1360 0 1 {name=lMh2g sig_type=std_logic lab=PREB}
C {lab_pin.sym} 1360 1330 0 1 {name=lMh2s sig_type=std_logic lab=OP}
C {lab_pin.sym} 1360 1360 0 1 {name=lMh2b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 1390 0 1 {name=lMh2d sig_type=std_logic lab=GN}
T {matched to XMh1} 1420 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1360 0 1 {name=Mf4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 1360 0 1 {name=lMf4g sig_type=std_logic lab=F2}
C {lab_pin.sym} 1820 1330 0 1 {name=lMf4s sig_type=std_logic lab=F2}
C {lab_pin.sym} 1820 1360 0 1 {name=lMf4b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1390 0 1 {name=lMf4d sig_type=std_logic lab=OP}
T {matched to XMf2} 1880 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1360 0 1 {name=Mf3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1360 0 1 {name=lMf3g sig_type=std_logic lab=GN}
C {lab_pin.sym} 2280 1330 0 1 {name=lMf3s sig_type=std_logic lab=F2}
C {lab_pin.sym} 2280 1360 0 1 {name=lMf3b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 1390 0 1 {name=lMf3d sig_type=std_logic lab=GN}
T {matched to XMf1} 2340 1400 0 0 0.15 0.15 {}
T {coupling into the rectifier: the stage's signal current flows into a low-impedance node, the resistors carry only DC} 0 1560 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1680 0 0 {name=Cc1 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1650 0 0 {name=lCc1a sig_type=std_logic lab=OP}
C {lab_pin.sym} 400 1710 0 0 {name=lCc1b sig_type=std_logic lab=X1}
T {3.9 pF, 0.4 Mohm at 100 kHz against the 1 Mohm load} 420 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1680 0 0 {name=Cc2 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1650 0 0 {name=lCc2a sig_type=std_logic lab=ON}
C {lab_pin.sym} 1000 1710 0 0 {name=lCc2b sig_type=std_logic lab=X2}
T {matched to XCc1} 1020 1740 0 0 0.15 0.15 {}
T {class-B cell on X1: the amplifier steers a positive half-wave through XMp1 and a negative one through XMn1} 0 1880 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 2000 0 0 {name=Ml1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 2000 0 0 {name=lMl1g sig_type=std_logic lab=IB}
C {lab_pin.sym} 200 1970 0 0 {name=lMl1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 2000 0 0 {name=lMl1b sig_type=std_logic lab=VDD}
T {two load units, 100 nA,} 0 1930 0 0 0.15 0.15 {}
T {slews the gates across the dead zone in 1 us} 0 1945 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 2000 0 0 {name=Ml2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 2000 0 0 {name=lMl2g sig_type=std_logic lab=IB}
C {lab_pin.sym} 400 1970 0 0 {name=lMl2s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 2000 0 0 {name=lMl2b sig_type=std_logic lab=VDD}
N 200 2030 200 2060 {lab=G1}
N 200 2060 400 2060 {lab=G1}
N 400 2030 400 2060 {lab=G1}
N 400 2060 400 2140 {lab=G1}
N 400 2140 680 2140 {lab=G1}
C {sky130_fd_pr/nfet_01v8.sym} 380 2200 0 0 {name=Ma1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 400 2140 400 2170 {lab=G1}
C {lab_pin.sym} 360 2200 0 0 {name=lMa1g sig_type=std_logic lab=X1}
C {lab_pin.sym} 400 2200 0 0 {name=lMa1b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 2230 0 0 {name=lMa1s sig_type=std_logic lab=VSS}
T {common-source amplifier, its vgs sets X1 near 0.55 V} 160 2260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2140 0 0 {name=Mn1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2110 0 0 {name=lMn1d sig_type=std_logic lab=PG}
C {lab_pin.sym} 720 2140 0 0 {name=lMn1b sig_type=std_logic lab=VSS}
T {small gate keeps the dead-zone crossing short} 760 2110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2260 0 0 {name=Mp1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 2260 0 0 {name=lMp1b sig_type=std_logic lab=X1}
C {lab_pin.sym} 720 2290 0 0 {name=lMp1d sig_type=std_logic lab=DN}
T {lvt with its well on X1, so the stack fits 1.62 V} 760 2300 0 0 0.15 0.15 {}
N 680 2140 680 2260 {lab=G1}
C {lab_pin.sym} 680 2260 0 0 {name=lG1 sig_type=std_logic lab=G1}
N 720 2170 720 2230 {lab=X1}
C {lab_pin.sym} 720 2200 0 0 {name=lX1 sig_type=std_logic lab=X1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2200 0 0 {name=Ms1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2200 0 0 {name=lMs1g sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1020 2170 0 0 {name=lMs1d sig_type=std_logic lab=G1}
C {lab_pin.sym} 1020 2200 0 0 {name=lMs1b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2230 0 0 {name=lMs1s sig_type=std_logic lab=X1}
T {preset: X1 on G1 turns XMa1 into a diode,} 1060 2240 0 0 0.15 0.15 {}
T {both rectifying devices off, XCc1 charges past them} 1060 2255 0 0 0.15 0.15 {}
T {class-B cell on X2, matched to the cell on X1} 0 2400 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 2520 0 0 {name=Ml3 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 2520 0 0 {name=lMl3g sig_type=std_logic lab=IB}
C {lab_pin.sym} 200 2490 0 0 {name=lMl3s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 2520 0 0 {name=lMl3b sig_type=std_logic lab=VDD}
T {matched to XMl1} 0 2450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 2520 0 0 {name=Ml4 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 2520 0 0 {name=lMl4g sig_type=std_logic lab=IB}
C {lab_pin.sym} 400 2490 0 0 {name=lMl4s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 2520 0 0 {name=lMl4b sig_type=std_logic lab=VDD}
N 200 2550 200 2580 {lab=G2}
N 200 2580 400 2580 {lab=G2}
N 400 2550 400 2580 {lab=G2}
N 400 2580 400 2660 {lab=G2}
N 400 2660 680 2660 {lab=G2}
C {sky130_fd_pr/nfet_01v8.sym} 380 2720 0 0 {name=Ma2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 400 2660 400 2690 {lab=G2}
C {lab_pin.sym} 360 2720 0 0 {name=lMa2g sig_type=std_logic lab=X2}
C {lab_pin.sym} 400 2720 0 0 {name=lMa2b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 2750 0 0 {name=lMa2s sig_type=std_logic lab=VSS}
T {matched to XMa1} 160 2780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2660 0 0 {name=Mn2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2630 0 0 {name=lMn2d sig_type=std_logic lab=PG}
C {lab_pin.sym} 720 2660 0 0 {name=lMn2b sig_type=std_logic lab=VSS}
T {matched to XMn1} 760 2630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2780 0 0 {name=Mp2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 2780 0 0 {name=lMp2b sig_type=std_logic lab=X2}
C {lab_pin.sym} 720 2810 0 0 {name=lMp2d sig_type=std_logic lab=DN}
T {matched to XMp1} 760 2820 0 0 0.15 0.15 {}
N 680 2660 680 2780 {lab=G2}
C {lab_pin.sym} 680 2780 0 0 {name=lG2 sig_type=std_logic lab=G2}
N 720 2690 720 2750 {lab=X2}
C {lab_pin.sym} 720 2720 0 0 {name=lX2 sig_type=std_logic lab=X2}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2720 0 0 {name=Ms2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2720 0 0 {name=lMs2g sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1020 2690 0 0 {name=lMs2d sig_type=std_logic lab=G2}
C {lab_pin.sym} 1020 2720 0 0 {name=lMs2b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2750 0 0 {name=lMs2s sig_type=std_logic lab=X2}
T {matched to XMs1} 1060 2760 0 0 0.15 0.15 {}
T {magnitude: both cells' negative half-waves meet in the PMOS diode PG, the positive ones in the NMOS diode DN, folded up through DC} 0 2920 0 0 0.35 0.35 {}
T {every unit W 2, L 2, regular threshold, for matching at nA; IPK takes half of each branch, ISL all of it} 0 2950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3080 0 0 {name=Mdp1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3080 0 0 {name=lMdp1g sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 3050 0 0 {name=lMdp1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3080 0 0 {name=lMdp1b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3110 0 0 {name=lMdp1d sig_type=std_logic lab=PG}
T {diode, four units} 0 3140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3080 0 0 {name=Mdp2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 3080 0 0 {name=lMdp2g sig_type=std_logic lab=PG}
C {lab_pin.sym} 220 3050 0 0 {name=lMdp2s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 3080 0 0 {name=lMdp2b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 3110 0 0 {name=lMdp2d sig_type=std_logic lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 400 3080 0 0 {name=Mdp3 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 3080 0 0 {name=lMdp3g sig_type=std_logic lab=PG}
C {lab_pin.sym} 420 3050 0 0 {name=lMdp3s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 3080 0 0 {name=lMdp3b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 3110 0 0 {name=lMdp3d sig_type=std_logic lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 600 3080 0 0 {name=Mo1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 3080 0 0 {name=lMo1g sig_type=std_logic lab=PG}
C {lab_pin.sym} 620 3050 0 0 {name=lMo1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 3080 0 0 {name=lMo1b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 3110 0 0 {name=lMo1d sig_type=std_logic lab=IPK}
T {detector copy, two units} 600 3140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 3080 0 0 {name=Mo3 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 3080 0 0 {name=lMo3g sig_type=std_logic lab=PG}
C {lab_pin.sym} 820 3050 0 0 {name=lMo3s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3080 0 0 {name=lMo3b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3110 0 0 {name=lMo3d sig_type=std_logic lab=ISL}
T {slicer copy, four units} 800 3140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3080 0 0 {name=Mo4 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 3080 0 0 {name=lMo4g sig_type=std_logic lab=PG}
C {lab_pin.sym} 1020 3050 0 0 {name=lMo4s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 3080 0 0 {name=lMo4b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 3110 0 0 {name=lMo4d sig_type=std_logic lab=ISL}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3080 0 0 {name=Mdc W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 3080 0 0 {name=lMdcg sig_type=std_logic lab=DC}
C {lab_pin.sym} 1420 3050 0 0 {name=lMdcs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 3080 0 0 {name=lMdcb sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 3110 0 0 {name=lMdcd sig_type=std_logic lab=DC}
T {fold diode, one unit} 1400 3140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3080 0 0 {name=Mo2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3080 0 0 {name=lMo2g sig_type=std_logic lab=DC}
C {lab_pin.sym} 1620 3050 0 0 {name=lMo2s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 3080 0 0 {name=lMo2b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 3110 0 0 {name=lMo2d sig_type=std_logic lab=IPK}
T {detector copy} 1600 3140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3080 0 0 {name=Mo5 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 3080 0 0 {name=lMo5g sig_type=std_logic lab=DC}
C {lab_pin.sym} 1820 3050 0 0 {name=lMo5s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 3080 0 0 {name=lMo5b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 3110 0 0 {name=lMo5d sig_type=std_logic lab=ISL}
T {slicer copy, two units} 1800 3140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3080 0 0 {name=Mo6 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 3080 0 0 {name=lMo6g sig_type=std_logic lab=DC}
C {lab_pin.sym} 2020 3050 0 0 {name=lMo6s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 3080 0 0 {name=lMo6b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 3110 0 0 {name=lMo6d sig_type=std_logic lab=ISL}
C {sky130_fd_pr/nfet_01v8.sym} 0 3320 0 0 {name=Mdn1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3320 0 0 {name=lMdn1g sig_type=std_logic lab=DN}
C {lab_pin.sym} 20 3290 0 0 {name=lMdn1d sig_type=std_logic lab=DN}
C {lab_pin.sym} 20 3320 0 0 {name=lMdn1b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3350 0 0 {name=lMdn1s sig_type=std_logic lab=VSS}
T {diode, four units} 0 3380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3320 0 0 {name=Mdn2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 3320 0 0 {name=lMdn2g sig_type=std_logic lab=DN}
C {lab_pin.sym} 220 3290 0 0 {name=lMdn2d sig_type=std_logic lab=DN}
C {lab_pin.sym} 220 3320 0 0 {name=lMdn2b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 3350 0 0 {name=lMdn2s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 3320 0 0 {name=Mdn3 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 3320 0 0 {name=lMdn3g sig_type=std_logic lab=DN}
C {lab_pin.sym} 420 3290 0 0 {name=lMdn3d sig_type=std_logic lab=DN}
C {lab_pin.sym} 420 3320 0 0 {name=lMdn3b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 3350 0 0 {name=lMdn3s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3320 0 0 {name=Mcn W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 3320 0 0 {name=lMcng sig_type=std_logic lab=DN}
C {lab_pin.sym} 1420 3290 0 0 {name=lMcnd sig_type=std_logic lab=DC}
C {lab_pin.sym} 1420 3320 0 0 {name=lMcnb sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 3350 0 0 {name=lMcns sig_type=std_logic lab=VSS}
T {half of the positive half-waves into the fold} 1400 3380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=Mdp4 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3200 0 0 {name=lMdp4g sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 3170 0 0 {name=lMdp4s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3200 0 0 {name=lMdp4b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3230 0 0 {name=lMdp4d sig_type=std_logic lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 600 3200 0 0 {name=Mo1b W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 3200 0 0 {name=lMo1bg sig_type=std_logic lab=PG}
C {lab_pin.sym} 620 3170 0 0 {name=lMo1bs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 3200 0 0 {name=lMo1bb sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 3230 0 0 {name=lMo1bd sig_type=std_logic lab=IPK}
C {sky130_fd_pr/pfet_01v8.sym} 800 3200 0 0 {name=Mo3b W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 3200 0 0 {name=lMo3bg sig_type=std_logic lab=PG}
C {lab_pin.sym} 820 3170 0 0 {name=lMo3bs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3200 0 0 {name=lMo3bb sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3230 0 0 {name=lMo3bd sig_type=std_logic lab=ISL}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3200 0 0 {name=Mo4b W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 3200 0 0 {name=lMo4bg sig_type=std_logic lab=PG}
C {lab_pin.sym} 1020 3170 0 0 {name=lMo4bs sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 3200 0 0 {name=lMo4bb sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 3230 0 0 {name=lMo4bd sig_type=std_logic lab=ISL}
C {sky130_fd_pr/nfet_01v8.sym} 600 3320 0 0 {name=Mdn4 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 3320 0 0 {name=lMdn4g sig_type=std_logic lab=DN}
C {lab_pin.sym} 620 3290 0 0 {name=lMdn4d sig_type=std_logic lab=DN}
C {lab_pin.sym} 620 3320 0 0 {name=lMdn4b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 3350 0 0 {name=lMdn4s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3320 0 0 {name=Mcn2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3320 0 0 {name=lMcn2g sig_type=std_logic lab=DN}
C {lab_pin.sym} 1620 3290 0 0 {name=lMcn2d sig_type=std_logic lab=DC}
C {lab_pin.sym} 1620 3320 0 0 {name=lMcn2b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 3350 0 0 {name=lMcn2s sig_type=std_logic lab=VSS}
T {estimated wire loads, removed once the block is drawn} 0 3560 0 0 0.35 0.35 {}
C {capa.sym} 0 3680 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 0 3650 0 0 {name=lCw1a sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 3710 0 0 {name=lCw1b sig_type=std_logic lab=VSS}
C {capa.sym} 200 3680 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 200 3650 0 0 {name=lCw2a sig_type=std_logic lab=INN}
C {lab_pin.sym} 200 3710 0 0 {name=lCw2b sig_type=std_logic lab=VSS}
C {capa.sym} 400 3680 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 400 3650 0 0 {name=lCw3a sig_type=std_logic lab=IPK}
C {lab_pin.sym} 400 3710 0 0 {name=lCw3b sig_type=std_logic lab=VSS}
C {capa.sym} 600 3680 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 600 3650 0 0 {name=lCw4a sig_type=std_logic lab=ISL}
C {lab_pin.sym} 600 3710 0 0 {name=lCw4b sig_type=std_logic lab=VSS}
C {capa.sym} 800 3680 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 800 3650 0 0 {name=lCw5a sig_type=std_logic lab=IB}
C {lab_pin.sym} 800 3710 0 0 {name=lCw5b sig_type=std_logic lab=VSS}
C {capa.sym} 1000 3680 0 0 {name=Cw6 m=1 value=5f}
C {lab_pin.sym} 1000 3650 0 0 {name=lCw6a sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1000 3710 0 0 {name=lCw6b sig_type=std_logic lab=VSS}
C {capa.sym} 1200 3680 0 0 {name=Cw7 m=1 value=5f}
C {lab_pin.sym} 1200 3650 0 0 {name=lCw7a sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1200 3710 0 0 {name=lCw7b sig_type=std_logic lab=VSS}
