v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase generator} -400 -440 0 0 0.5 0.5 {}
T {One half of the cross-coupled NOR. The phase rises once clock is low and the other phase's
late tap has fallen. late follows early by the lead delay.} -400 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=Mnor_p1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=Mnor_p2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Mnor_n1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=Mnor_n2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=Mgap_n W=0.42 L=9.0 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=Mgap_p W=0.42 L=9.0 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -50 0 0 {name=Mearly_n W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -150 0 0 {name=Mearly_p W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -50 0 0 {name=Mlead_n W=0.42 L=4 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -150 0 0 {name=Mlead_p W=0.42 L=4 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -50 0 0 {name=Mlate_n W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -150 0 0 {name=Mlate_p W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p2 lab=clock}
C {ipin.sym} -400 -210 0 0 {name=p3 lab=other}
C {opin.sym} -400 -180 0 0 {name=p4 lab=early}
C {opin.sym} -400 -150 0 0 {name=p5 lab=late}
C {lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=vdd}
T {cross-coupled NOR} 110 -158 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -150 0 0 {name=l2 sig_type=std_logic lab=clock}
C {lab_pin.sym} 20 -180 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 -120 20 -80 {}
C {lab_pin.sym} 20 -50 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {cross-coupled NOR} 110 -58 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -50 0 0 {name=l5 sig_type=std_logic lab=other}
C {lab_pin.sym} 20 -20 0 1 {name=l6 sig_type=std_logic lab=nor_out}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=vss}
T {cross-coupled NOR} 110 142 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 150 0 0 {name=l8 sig_type=std_logic lab=clock}
C {lab_pin.sym} 20 120 0 1 {name=l9 sig_type=std_logic lab=nor_out}
C {lab_pin.sym} 20 180 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=l11 sig_type=std_logic lab=vss}
T {cross-coupled NOR} 410 142 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 150 0 0 {name=l12 sig_type=std_logic lab=other}
C {lab_pin.sym} 320 120 0 1 {name=l13 sig_type=std_logic lab=nor_out}
C {lab_pin.sym} 320 180 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -150 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {long channel: sets the gap} 710 -158 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -150 0 0 {name=l16 sig_type=std_logic lab=nor_out}
C {lab_pin.sym} 620 -180 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 620 -120 620 -80 {}
C {lab_pin.sym} 620 -80 0 1 {name=l18 sig_type=std_logic lab=gap_out}
C {lab_pin.sym} 620 -50 0 1 {name=l19 sig_type=std_logic lab=vss}
T {long channel: sets the gap} 710 -58 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -50 0 0 {name=l20 sig_type=std_logic lab=nor_out}
C {lab_pin.sym} 620 -20 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -150 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {early phase tap, fan-out 10} 1210 -158 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 -150 0 0 {name=l23 sig_type=std_logic lab=gap_out}
C {lab_pin.sym} 1120 -180 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 1120 -120 1120 -80 {}
C {lab_pin.sym} 1120 -80 0 1 {name=l25 sig_type=std_logic lab=early}
C {lab_pin.sym} 1120 -50 0 1 {name=l26 sig_type=std_logic lab=vss}
T {early phase tap, fan-out 10} 1210 -58 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 -50 0 0 {name=l27 sig_type=std_logic lab=gap_out}
C {lab_pin.sym} 1120 -20 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -150 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {long channel: top plates lead by about 4 ns} 1710 -158 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -150 0 0 {name=l30 sig_type=std_logic lab=early}
C {lab_pin.sym} 1620 -180 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 1620 -120 1620 -80 {}
C {lab_pin.sym} 1620 -80 0 1 {name=l32 sig_type=std_logic lab=lead_out}
C {lab_pin.sym} 1620 -50 0 1 {name=l33 sig_type=std_logic lab=vss}
T {long channel: top plates lead by about 4 ns} 1710 -58 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -50 0 0 {name=l34 sig_type=std_logic lab=early}
C {lab_pin.sym} 1620 -20 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -150 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {late phase tap, fan-out 10} 2210 -158 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 -150 0 0 {name=l37 sig_type=std_logic lab=lead_out}
C {lab_pin.sym} 2120 -180 0 1 {name=l38 sig_type=std_logic lab=vdd}
N 2120 -120 2120 -80 {}
C {lab_pin.sym} 2120 -80 0 1 {name=l39 sig_type=std_logic lab=late}
C {lab_pin.sym} 2120 -50 0 1 {name=l40 sig_type=std_logic lab=vss}
T {late phase tap, fan-out 10} 2210 -58 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 -50 0 0 {name=l41 sig_type=std_logic lab=lead_out}
C {lab_pin.sym} 2120 -20 0 1 {name=l42 sig_type=std_logic lab=vss}
