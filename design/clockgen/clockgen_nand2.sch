v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2-input NAND} -400 -440 0 0 0.5 0.5 {}
T {Input a sits next to vss in the NMOS stack and the last input next to the output.} -400 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Mna W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=Mnb W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=Mpa W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 450 -150 0 0 {name=Mpb W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p2 lab=a}
C {ipin.sym} -400 -210 0 0 {name=p3 lab=b}
C {opin.sym} -400 -180 0 0 {name=p4 lab=y}
C {lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=vdd}
T {minimum size logic} 110 -158 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -150 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -180 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l4 sig_type=std_logic lab=y}
C {lab_pin.sym} 470 -150 0 1 {name=l5 sig_type=std_logic lab=vdd}
T {minimum size logic} 560 -158 0 0 0.2 0.2 {}
C {lab_pin.sym} 430 -150 0 0 {name=l6 sig_type=std_logic lab=b}
C {lab_pin.sym} 470 -180 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 -120 0 1 {name=l8 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 50 0 1 {name=l9 sig_type=std_logic lab=vss}
T {minimum size logic} 110 42 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 50 0 0 {name=l10 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 20 0 1 {name=l11 sig_type=std_logic lab=y}
N 20 80 20 120 {}
C {lab_pin.sym} 20 150 0 1 {name=l12 sig_type=std_logic lab=vss}
T {minimum size logic} 110 142 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 150 0 0 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 180 0 1 {name=l14 sig_type=std_logic lab=vss}
