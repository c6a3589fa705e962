v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with a reference pair} -1200 -1000 0 0 0.5 0.5 {}
C {iopin.sym} -1200 -900 0 0 {name=p0 lab=vdd}
C {iopin.sym} -1200 -875 0 0 {name=p1 lab=vss}
C {ipin.sym} -1200 -850 0 0 {name=p2 lab=inp}
C {ipin.sym} -1200 -825 0 0 {name=p3 lab=inn}
C {ipin.sym} -1200 -800 0 0 {name=p4 lab=refp}
C {ipin.sym} -1200 -775 0 0 {name=p5 lab=refn}
C {ipin.sym} -1200 -750 0 0 {name=p6 lab=clk}
C {opin.sym} -1200 -725 0 0 {name=p7 lab=q}
C {opin.sym} -1200 -700 0 0 {name=p8 lab=qb}
T {q = 1 when inp - inn > (refp - refn) / 4, so +0.2 V with the 1.25 V and 0.45 V references.} -900 -920 0 0 0.22 0.22 {}
T {The input devices are native (nfet_03v3_nvt), so even the 0.45 V reference gate conducts in strong inversion} -900 -898 0 0 0.22 0.22 {}
T {at ss_cold, and the 4:1 width ratio of identical units sets the threshold. Regular or low-Vt NMOS cut off there.} -900 -876 0 0 0.22 0.22 {}
T {The clocked switches sit in the drains and the tail is always on. In reset the switches open and the tail holds} -900 -854 0 0 0.22 0.22 {}
T {the common source at vss without current, so every input device is on from the first instant of evaluation.} -900 -832 0 0 0.22 0.22 {}
T {A clocked tail would float up to the refp level in reset and turn the inputs on in the wrong order.} -900 -810 0 0 0.22 0.22 {}
T {The latch refers its offset to the input at about 1.6 times, so its devices are large. clk high evaluates.} -900 -788 0 0 0.22 0.22 {}
T {The buffers give the NOR latch equal loads in either state, so it keeps no memory of the last decision.} -900 -766 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -300 0 0 {name=MCKN1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 -330 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -1220 -300 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} -1180 -270 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1180 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
T {clock inverter, minimum NMOS} -1140 -265 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -450 0 0 {name=MCKP1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 -480 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1220 -450 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} -1180 -420 0 1 {name=l7 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -1180 -450 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {PMOS twice the NMOS} -1140 -415 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -750 -300 0 0 {name=MCKN2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -730 -330 0 1 {name=l9 sig_type=std_logic lab=ck}
C {lab_pin.sym} -770 -300 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -730 -270 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -730 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {second inverter drives 6 gates} -690 -265 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -750 -450 0 0 {name=MCKP2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -730 -480 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -770 -450 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -730 -420 0 1 {name=l15 sig_type=std_logic lab=ck}
C {lab_pin.sym} -730 -450 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {PMOS twice the NMOS, sharp ck edge} -690 -415 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -300 350 0 0 {name=MI[3:0] W=1 L=0.9 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} -280 320 0 1 {name=l17 sig_type=std_logic lab=xl}
C {lab_pin.sym} -320 350 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} -280 380 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} -280 350 0 1 {name=l20 sig_type=std_logic lab=vss}
T {signal, 4 units of 1/0.9, 11 mV sigma each} -240 385 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 150 350 0 0 {name=MRN W=1 L=0.9 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 170 320 0 1 {name=l21 sig_type=std_logic lab=xl}
C {lab_pin.sym} 130 350 0 0 {name=l22 sig_type=std_logic lab=refn}
C {lab_pin.sym} 170 380 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 170 350 0 1 {name=l24 sig_type=std_logic lab=vss}
T {reference, 1 unit for the 1/4 ratio} 210 385 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 350 0 0 {name=MRP W=1 L=0.9 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 620 320 0 1 {name=l25 sig_type=std_logic lab=xr}
C {lab_pin.sym} 580 350 0 0 {name=l26 sig_type=std_logic lab=refp}
C {lab_pin.sym} 620 380 0 1 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 350 0 1 {name=l28 sig_type=std_logic lab=vss}
T {reference, 1 unit for the 1/4 ratio} 660 385 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1050 350 0 0 {name=MJ[3:0] W=1 L=0.9 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1070 320 0 1 {name=l29 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1030 350 0 0 {name=l30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1070 380 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1070 350 0 1 {name=l32 sig_type=std_logic lab=vss}
T {signal, 4 units of 1/0.9, 11 mV sigma each} 1110 385 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 375 550 0 0 {name=MT W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 395 520 0 1 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 355 550 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 395 580 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 395 550 0 1 {name=l36 sig_type=std_logic lab=vss}
T {tail 8/0.5, always on, source at vss in reset} 435 585 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 150 0 0 {name=MSL W=8 L=0.3 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 120 0 1 {name=l37 sig_type=std_logic lab=dl}
C {lab_pin.sym} 130 150 0 0 {name=l38 sig_type=std_logic lab=ck}
C {lab_pin.sym} 170 180 0 1 {name=l39 sig_type=std_logic lab=xl}
C {lab_pin.sym} 170 150 0 1 {name=l40 sig_type=std_logic lab=vss}
T {drain switch 8/0.3, offset counts 0.5x} 210 185 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MSR W=8 L=0.3 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l41 sig_type=std_logic lab=dr}
C {lab_pin.sym} 580 150 0 0 {name=l42 sig_type=std_logic lab=ck}
C {lab_pin.sym} 620 180 0 1 {name=l43 sig_type=std_logic lab=xr}
C {lab_pin.sym} 620 150 0 1 {name=l44 sig_type=std_logic lab=vss}
T {drain switch 8/0.3, offset counts 0.5x} 660 185 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 150 0 0 {name=MCL W=2 L=1.2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 120 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 150 0 0 {name=l46 sig_type=std_logic lab=dl}
C {lab_pin.sym} -280 180 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 150 0 1 {name=l48 sig_type=std_logic lab=vss}
T {MOS cap about 20 fF slows the first phase} -240 185 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 150 0 0 {name=MCR W=2 L=1.2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 120 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1030 150 0 0 {name=l50 sig_type=std_logic lab=dr}
C {lab_pin.sym} 1070 180 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1070 150 0 1 {name=l52 sig_type=std_logic lab=vss}
T {MOS cap about 20 fF, as MCL} 1110 185 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 -50 0 0 {name=MNL W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -80 0 1 {name=l53 sig_type=std_logic lab=outl}
C {lab_pin.sym} 130 -50 0 0 {name=l54 sig_type=std_logic lab=outr}
C {lab_pin.sym} 170 -20 0 1 {name=l55 sig_type=std_logic lab=dl}
C {lab_pin.sym} 170 -50 0 1 {name=l56 sig_type=std_logic lab=vss}
T {latch NMOS 4/1, offset counts 1.6x} 210 -15 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=MNR W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -80 0 1 {name=l57 sig_type=std_logic lab=outr}
C {lab_pin.sym} 580 -50 0 0 {name=l58 sig_type=std_logic lab=outl}
C {lab_pin.sym} 620 -20 0 1 {name=l59 sig_type=std_logic lab=dr}
C {lab_pin.sym} 620 -50 0 1 {name=l60 sig_type=std_logic lab=vss}
T {latch NMOS 4/1, offset counts 1.6x} 660 -15 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 -250 0 0 {name=MPL W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -280 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 130 -250 0 0 {name=l62 sig_type=std_logic lab=outr}
C {lab_pin.sym} 170 -220 0 1 {name=l63 sig_type=std_logic lab=outl}
C {lab_pin.sym} 170 -250 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {latch PMOS 2/0.5, offset counts 0.2x} 210 -215 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=MPR W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -250 0 0 {name=l66 sig_type=std_logic lab=outl}
C {lab_pin.sym} 620 -220 0 1 {name=l67 sig_type=std_logic lab=outr}
C {lab_pin.sym} 620 -250 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {latch PMOS 2/0.5, offset counts 0.2x} 660 -215 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 -450 0 0 {name=MRL W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -480 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 130 -450 0 0 {name=l70 sig_type=std_logic lab=ck}
C {lab_pin.sym} 170 -420 0 1 {name=l71 sig_type=std_logic lab=outl}
C {lab_pin.sym} 170 -450 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {precharge, small for a long reset} 210 -415 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -450 0 0 {name=MRR W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -480 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -450 0 0 {name=l74 sig_type=std_logic lab=ck}
C {lab_pin.sym} 620 -420 0 1 {name=l75 sig_type=std_logic lab=outr}
C {lab_pin.sym} 620 -450 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {precharge, small for a long reset} 660 -415 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -450 0 0 {name=MRDL W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -480 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -450 0 0 {name=l78 sig_type=std_logic lab=ck}
C {lab_pin.sym} -280 -420 0 1 {name=l79 sig_type=std_logic lab=dl}
C {lab_pin.sym} -280 -450 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {precharge, small for a long reset} -240 -415 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -450 0 0 {name=MRDR W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -480 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1030 -450 0 0 {name=l82 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1070 -420 0 1 {name=l83 sig_type=std_logic lab=dr}
C {lab_pin.sym} 1070 -450 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {precharge, small for a long reset} 1110 -415 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=MBLN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l85 sig_type=std_logic lab=set}
C {lab_pin.sym} 1580 -300 0 0 {name=l86 sig_type=std_logic lab=outl}
C {lab_pin.sym} 1620 -270 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -300 0 1 {name=l88 sig_type=std_logic lab=vss}
T {buffer, equal load on outl and outr} 1660 -265 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -450 0 0 {name=MBLP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -480 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -450 0 0 {name=l90 sig_type=std_logic lab=outl}
C {lab_pin.sym} 1620 -420 0 1 {name=l91 sig_type=std_logic lab=set}
C {lab_pin.sym} 1620 -450 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {buffer PMOS, twice the NMOS} 1660 -415 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -300 0 0 {name=MBRN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 -330 0 1 {name=l93 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2030 -300 0 0 {name=l94 sig_type=std_logic lab=outr}
C {lab_pin.sym} 2070 -270 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2070 -300 0 1 {name=l96 sig_type=std_logic lab=vss}
T {buffer, equal load on outl and outr} 2110 -265 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -450 0 0 {name=MBRP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 -480 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2030 -450 0 0 {name=l98 sig_type=std_logic lab=outr}
C {lab_pin.sym} 2070 -420 0 1 {name=l99 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2070 -450 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {buffer PMOS, twice the NMOS} 2110 -415 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -50 0 0 {name=MQPA W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -80 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -50 0 0 {name=l102 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1620 -20 0 1 {name=l103 sig_type=std_logic lab=qx}
C {lab_pin.sym} 1620 -50 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {NOR latch gate, minimum size} 1660 -15 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MQPB W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l105 sig_type=std_logic lab=qx}
C {lab_pin.sym} 1580 100 0 0 {name=l106 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 130 0 1 {name=l107 sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 100 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {NOR latch gate, minimum size} 1660 135 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=MQNA W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l109 sig_type=std_logic lab=q}
C {lab_pin.sym} 1580 250 0 0 {name=l110 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1620 280 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 250 0 1 {name=l112 sig_type=std_logic lab=vss}
T {NOR latch gate, minimum size} 1660 285 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MQNB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l113 sig_type=std_logic lab=q}
C {lab_pin.sym} 1580 400 0 0 {name=l114 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 430 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=l116 sig_type=std_logic lab=vss}
T {NOR latch gate, minimum size} 1660 435 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -50 0 0 {name=MQBPA W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 -80 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2030 -50 0 0 {name=l118 sig_type=std_logic lab=set}
C {lab_pin.sym} 2070 -20 0 1 {name=l119 sig_type=std_logic lab=qbx}
C {lab_pin.sym} 2070 -50 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {NOR latch gate, minimum size} 2110 -15 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2050 100 0 0 {name=MQBPB W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 70 0 1 {name=l121 sig_type=std_logic lab=qbx}
C {lab_pin.sym} 2030 100 0 0 {name=l122 sig_type=std_logic lab=q}
C {lab_pin.sym} 2070 130 0 1 {name=l123 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2070 100 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {NOR latch gate, minimum size} 2110 135 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 250 0 0 {name=MQBNA W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 220 0 1 {name=l125 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2030 250 0 0 {name=l126 sig_type=std_logic lab=set}
C {lab_pin.sym} 2070 280 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2070 250 0 1 {name=l128 sig_type=std_logic lab=vss}
T {NOR latch gate, minimum size} 2110 285 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 400 0 0 {name=MQBNB W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 370 0 1 {name=l129 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2030 400 0 0 {name=l130 sig_type=std_logic lab=q}
C {lab_pin.sym} 2070 430 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2070 400 0 1 {name=l132 sig_type=std_logic lab=vss}
T {NOR latch gate, minimum size} 2110 435 0 0 0.16 0.16 {}
