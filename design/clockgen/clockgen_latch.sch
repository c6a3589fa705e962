v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Enable latch} -400 -440 0 0 0.5 0.5 {}
T {The latch is transparent while gate is high and holds while gate is low.
The clocked feedback conducts only while the pass gate is off, so the two never fight over store.} -400 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=Mpass_n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=Mpass_p W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -50 0 0 {name=Mstore_n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=Mstore_p W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -50 0 0 {name=Mout_n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=Mout_p W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=Mhold_n1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 350 0 0 {name=Mhold_n2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 150 0 0 {name=Mhold_p1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 250 0 0 {name=Mhold_p2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p2 lab=d}
C {ipin.sym} -400 -210 0 0 {name=p3 lab=gate}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=gate_b}
C {opin.sym} -400 -150 0 0 {name=p5 lab=q}
C {lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=vdd}
T {enable latch, minimum size} 110 -158 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -150 0 0 {name=l2 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 20 -180 0 1 {name=l3 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 -120 0 1 {name=l4 sig_type=std_logic lab=store}
C {lab_pin.sym} 20 50 0 1 {name=l5 sig_type=std_logic lab=vss}
T {enable latch, minimum size} 110 42 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 50 0 0 {name=l6 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 20 0 1 {name=l7 sig_type=std_logic lab=store}
C {lab_pin.sym} 20 80 0 1 {name=l8 sig_type=std_logic lab=d}
C {lab_pin.sym} 520 -150 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {latch inverter, minimum size} 610 -158 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -150 0 0 {name=l10 sig_type=std_logic lab=store}
C {lab_pin.sym} 520 -180 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 520 -120 520 -80 {}
C {lab_pin.sym} 520 -80 0 1 {name=l12 sig_type=std_logic lab=store_b}
C {lab_pin.sym} 520 -50 0 1 {name=l13 sig_type=std_logic lab=vss}
T {latch inverter, minimum size} 610 -58 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -50 0 0 {name=l14 sig_type=std_logic lab=store}
C {lab_pin.sym} 520 -20 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -150 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {latch output, minimum size} 1110 -158 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -150 0 0 {name=l17 sig_type=std_logic lab=store_b}
C {lab_pin.sym} 1020 -180 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 1020 -120 1020 -80 {}
C {lab_pin.sym} 1020 -80 0 1 {name=l19 sig_type=std_logic lab=q}
C {lab_pin.sym} 1020 -50 0 1 {name=l20 sig_type=std_logic lab=vss}
T {latch output, minimum size} 1110 -58 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -50 0 0 {name=l21 sig_type=std_logic lab=store_b}
C {lab_pin.sym} 1020 -20 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 150 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {clocked feedback, minimum size} 610 142 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 150 0 0 {name=l24 sig_type=std_logic lab=store_b}
C {lab_pin.sym} 520 120 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 520 180 520 220 {}
C {lab_pin.sym} 520 250 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {clocked feedback, minimum size} 610 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 250 0 0 {name=l27 sig_type=std_logic lab=gate}
N 520 280 520 320 {}
C {lab_pin.sym} 520 320 0 1 {name=l28 sig_type=std_logic lab=store}
C {lab_pin.sym} 520 350 0 1 {name=l29 sig_type=std_logic lab=vss}
T {clocked feedback, minimum size} 610 342 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 350 0 0 {name=l30 sig_type=std_logic lab=gate_b}
N 520 380 520 420 {}
C {lab_pin.sym} 520 450 0 1 {name=l31 sig_type=std_logic lab=vss}
T {clocked feedback, minimum size} 610 442 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 450 0 0 {name=l32 sig_type=std_logic lab=store_b}
C {lab_pin.sym} 520 480 0 1 {name=l33 sig_type=std_logic lab=vss}
