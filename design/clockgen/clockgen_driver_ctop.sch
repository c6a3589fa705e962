v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switch driver for ctop} -400 -440 0 0 0.5 0.5 {}
T {out is high while drive_b is low, and out_b is its complement.
For ctop, whose long-channel devices open the top-plate switch slowly.} -400 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=Mpre_n W=1 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=Mpre_p W=2 L=0.15 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -50 0 0 {name=Mbuffer_n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=Mbuffer_p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -50 0 0 {name=Mout_n W=0.42 L=2 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=Mout_p W=1.0 L=0.15 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=Mout_b_n W=2.35 L=0.15 nf=1 mult=1 ad=0.6815 pd=5.28 as=0.6815 ps=5.28 nrd=0.1234 nrs=0.1234 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=Mout_b_p W=2 L=1 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p2 lab=drive_b}
C {opin.sym} -400 -210 0 0 {name=p3 lab=out}
C {opin.sym} -400 -180 0 0 {name=p4 lab=out_b}
C {lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=vdd}
T {pre-driver of both output stages, fan-out 5} 110 -158 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -150 0 0 {name=l2 sig_type=std_logic lab=drive_b}
C {lab_pin.sym} 20 -180 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 -120 20 -80 {}
C {lab_pin.sym} 20 -80 0 1 {name=l4 sig_type=std_logic lab=drive}
C {lab_pin.sym} 20 -50 0 1 {name=l5 sig_type=std_logic lab=vss}
T {pre-driver of both output stages, fan-out 5} 110 -58 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -50 0 0 {name=l6 sig_type=std_logic lab=drive_b}
C {lab_pin.sym} 20 -20 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -150 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {pre-driver} 610 -158 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -150 0 0 {name=l9 sig_type=std_logic lab=drive}
C {lab_pin.sym} 520 -180 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 520 -120 520 -80 {}
C {lab_pin.sym} 520 -80 0 1 {name=l11 sig_type=std_logic lab=buffer_b}
C {lab_pin.sym} 520 -50 0 1 {name=l12 sig_type=std_logic lab=vss}
T {pre-driver} 610 -58 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -50 0 0 {name=l13 sig_type=std_logic lab=drive}
C {lab_pin.sym} 520 -20 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -150 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {about 1 ns edge into 50 fF} 1110 -158 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -150 0 0 {name=l16 sig_type=std_logic lab=buffer_b}
C {lab_pin.sym} 1020 -180 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 1020 -120 1020 -80 {}
C {lab_pin.sym} 1020 -80 0 1 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 -50 0 1 {name=l19 sig_type=std_logic lab=vss}
T {long channel: slow opening edge, so the Cs top-plate charge splits alike on both sides} 1110 -58 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -50 0 0 {name=l20 sig_type=std_logic lab=buffer_b}
C {lab_pin.sym} 1020 -20 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 150 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {long channel: slow opening edge, so the Cs top-plate charge splits alike on both sides} 1110 142 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 150 0 0 {name=l23 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1020 120 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 1020 180 1020 220 {}
C {lab_pin.sym} 1020 220 0 1 {name=l25 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1020 250 0 1 {name=l26 sig_type=std_logic lab=vss}
T {4.7 times the true driver for the PMOS gates, about 130 fF} 1110 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 250 0 0 {name=l27 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1020 280 0 1 {name=l28 sig_type=std_logic lab=vss}
