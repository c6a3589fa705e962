v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Spanning gate} -400 -440 0 0 0.5 0.5 {}
T {drive_b is low for e1 e2 + e1 phi1 + e2 phi2, so a drive enabled in both phases
stays high across the non-overlap gap between them.} -400 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mn0a W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=Mn0b W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 400 0 0 {name=Mn1a W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 500 0 0 {name=Mn1b W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=Mn2a W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=Mn2b W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Mp0a W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 450 -200 0 0 {name=Mp0b W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mp1a W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=Mp1b W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Mp2a W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 450 200 0 0 {name=Mp2b W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p2 lab=e1}
C {ipin.sym} -400 -210 0 0 {name=p3 lab=e2}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=phi1}
C {ipin.sym} -400 -150 0 0 {name=p5 lab=phi2}
C {opin.sym} -400 -120 0 0 {name=p6 lab=drive_b}
C {lab_pin.sym} 20 -200 0 1 {name=l1 sig_type=std_logic lab=vdd}
T {minimum size logic} 110 -208 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=e1}
C {lab_pin.sym} 20 -230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l4 sig_type=std_logic lab=up0}
C {lab_pin.sym} 470 -200 0 1 {name=l5 sig_type=std_logic lab=vdd}
T {minimum size logic} 560 -208 0 0 0.2 0.2 {}
C {lab_pin.sym} 430 -200 0 0 {name=l6 sig_type=std_logic lab=e2}
C {lab_pin.sym} 470 -230 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 -170 0 1 {name=l8 sig_type=std_logic lab=up0}
C {lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {minimum size logic} 110 -8 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=e1}
C {lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=up0}
C {lab_pin.sym} 20 30 0 1 {name=l12 sig_type=std_logic lab=up1}
C {lab_pin.sym} 470 0 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {minimum size logic} 560 -8 0 0 0.2 0.2 {}
C {lab_pin.sym} 430 0 0 0 {name=l14 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 470 -30 0 1 {name=l15 sig_type=std_logic lab=up0}
C {lab_pin.sym} 470 30 0 1 {name=l16 sig_type=std_logic lab=up1}
C {lab_pin.sym} 20 200 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {minimum size logic} 110 192 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=e2}
C {lab_pin.sym} 20 170 0 1 {name=l19 sig_type=std_logic lab=up1}
C {lab_pin.sym} 20 230 0 1 {name=l20 sig_type=std_logic lab=drive_b}
C {lab_pin.sym} 470 200 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {minimum size logic} 560 192 0 0 0.2 0.2 {}
C {lab_pin.sym} 430 200 0 0 {name=l22 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 470 170 0 1 {name=l23 sig_type=std_logic lab=up1}
C {lab_pin.sym} 470 230 0 1 {name=l24 sig_type=std_logic lab=drive_b}
C {lab_pin.sym} 20 400 0 1 {name=l25 sig_type=std_logic lab=vss}
T {minimum size logic} 110 392 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=e1}
C {lab_pin.sym} 20 370 0 1 {name=l27 sig_type=std_logic lab=drive_b}
N 20 430 20 470 {}
C {lab_pin.sym} 20 500 0 1 {name=l28 sig_type=std_logic lab=vss}
T {minimum size logic} 110 492 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 500 0 0 {name=l29 sig_type=std_logic lab=e2}
C {lab_pin.sym} 20 530 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 400 0 1 {name=l31 sig_type=std_logic lab=vss}
T {minimum size logic} 560 392 0 0 0.2 0.2 {}
C {lab_pin.sym} 430 400 0 0 {name=l32 sig_type=std_logic lab=e1}
C {lab_pin.sym} 470 370 0 1 {name=l33 sig_type=std_logic lab=drive_b}
N 470 430 470 470 {}
C {lab_pin.sym} 470 500 0 1 {name=l34 sig_type=std_logic lab=vss}
T {minimum size logic} 560 492 0 0 0.2 0.2 {}
C {lab_pin.sym} 430 500 0 0 {name=l35 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 470 530 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l37 sig_type=std_logic lab=vss}
T {minimum size logic} 1010 392 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 400 0 0 {name=l38 sig_type=std_logic lab=e2}
C {lab_pin.sym} 920 370 0 1 {name=l39 sig_type=std_logic lab=drive_b}
N 920 430 920 470 {}
C {lab_pin.sym} 920 500 0 1 {name=l40 sig_type=std_logic lab=vss}
T {minimum size logic} 1010 492 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 500 0 0 {name=l41 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 920 530 0 1 {name=l42 sig_type=std_logic lab=vss}
