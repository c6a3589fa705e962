v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=ibias}
C {opin.sym} -600 -340 0 0 {name=p3 lab=ib_amp}
C {opin.sym} -600 -320 0 0 {name=p4 lab=vclamp}
T {bias: mirrors of the 10 uA bench current and the CMFB clamp level from an output-stage replica} -600 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {diode for the 10 uA bench current, W and L doubled with MNA and MNR against mismatch} 40 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNA W=8.64 L=4 nf=1 mult=1 ad=2.5056 as=2.5056 pd=17.86 ps=17.86 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=ib_amp}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {10.8 uA out of the residue_amp diode: 1.08 times the bench current, so the drawn core settles at ss_hot} 340 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNR W=8.26 L=4 nf=1 mult=1 ad=2.3954 as=2.3954 pd=17.1 ps=17.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=rd}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {10.3 uA into the replica load diode, 4.4% under a third of one load, so that the output common mode sits on vcm} 640 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MRL W=9.833 L=3 nf=1 mult=1 ad=2.852 as=2.852 pd=20.25 ps=20.25 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -270 0 0 {name=l13 sig_type=std_logic lab=rd}
C {lab_pin.sym} 580 -300 0 0 {name=l14 sig_type=std_logic lab=rd}
C {lab_pin.sym} 620 -330 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {replica of one load at 1/3, one finger of the load's finger width} 640 -260 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=MRD W=24 L=2 nf=2 mult=1 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -270 0 0 {name=l17 sig_type=std_logic lab=vclamp}
C {lab_pin.sym} 880 -300 0 0 {name=l18 sig_type=std_logic lab=rd}
C {lab_pin.sym} 920 -330 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -300 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {replica driver at 1/3, two fingers of the driver's finger width} 940 -260 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MRS W=6 L=1.5 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l21 sig_type=std_logic lab=vclamp}
C {lab_pin.sym} 880 0 0 0 {name=l22 sig_type=std_logic lab=vclamp}
C {lab_pin.sym} 920 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {replica sink at 1/3, one finger of the sink's finger width: its gate voltage is the clamp level} 940 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CD model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l25 sig_type=std_logic lab=vclamp}
C {lab_pin.sym} 1200 30 0 0 {name=l26 sig_type=std_logic lab=vss}
T {decoupling, steadies vclamp when the clamp closes} 1240 40 0 0 0.16 0.16 {}
