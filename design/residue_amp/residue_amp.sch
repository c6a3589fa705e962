v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -1600 0 0 {name=p0 lab=vdd}
C {iopin.sym} -1200 -1580 0 0 {name=p1 lab=vss}
C {ipin.sym} -1200 -1560 0 0 {name=p2 lab=vcm}
C {ipin.sym} -1200 -1540 0 0 {name=p3 lab=ibias}
C {ipin.sym} -1200 -1520 0 0 {name=p4 lab=vclamp}
C {iopin.sym} -1200 -1500 0 0 {name=p5 lab=ota_outp}
C {iopin.sym} -1200 -1480 0 0 {name=p6 lab=ota_outn}
C {iopin.sym} -1200 -1460 0 0 {name=p7 lab=outp}
C {iopin.sym} -1200 -1440 0 0 {name=p8 lab=outn}
C {iopin.sym} -1200 -1420 0 0 {name=p9 lab=bsp}
C {iopin.sym} -1200 -1400 0 0 {name=p10 lab=bsn}
C {iopin.sym} -1200 -1380 0 0 {name=p11 lab=bfp}
C {iopin.sym} -1200 -1360 0 0 {name=p12 lab=bfn}
C {iopin.sym} -1200 -1340 0 0 {name=p13 lab=gtp0}
C {iopin.sym} -1200 -1320 0 0 {name=p14 lab=gtp1}
C {iopin.sym} -1200 -1300 0 0 {name=p15 lab=gtp2}
C {iopin.sym} -1200 -1280 0 0 {name=p16 lab=gtp3}
C {iopin.sym} -1200 -1260 0 0 {name=p17 lab=gtp4}
C {iopin.sym} -1200 -1240 0 0 {name=p18 lab=gtn0}
C {iopin.sym} -1200 -1220 0 0 {name=p19 lab=gtn1}
C {iopin.sym} -1200 -1200 0 0 {name=p20 lab=gtn2}
C {iopin.sym} -1200 -1180 0 0 {name=p21 lab=gtn3}
C {iopin.sym} -1200 -1160 0 0 {name=p22 lab=gtn4}
C {iopin.sym} -1200 -1140 0 0 {name=p23 lab=otp0}
C {iopin.sym} -1200 -1120 0 0 {name=p24 lab=otp1}
C {iopin.sym} -1200 -1100 0 0 {name=p25 lab=otp2}
C {iopin.sym} -1200 -1080 0 0 {name=p26 lab=otp3}
C {iopin.sym} -1200 -1060 0 0 {name=p27 lab=otn0}
C {iopin.sym} -1200 -1040 0 0 {name=p28 lab=otn1}
C {iopin.sym} -1200 -1020 0 0 {name=p29 lab=otn2}
C {iopin.sym} -1200 -1000 0 0 {name=p30 lab=otn3}
C {ipin.sym} -1200 -980 0 0 {name=p31 lab=rsta}
C {ipin.sym} -1200 -960 0 0 {name=p32 lab=rsta_b}
C {ipin.sym} -1200 -940 0 0 {name=p33 lab=rstb}
C {ipin.sym} -1200 -920 0 0 {name=p34 lab=rstb_b}
C {ipin.sym} -1200 -900 0 0 {name=p35 lab=ctop}
C {ipin.sym} -1200 -880 0 0 {name=p36 lab=ctop_b}
C {ipin.sym} -1200 -860 0 0 {name=p37 lab=chold}
C {ipin.sym} -1200 -840 0 0 {name=p38 lab=chold_b}
T {residue_amp: two-stage Miller OTA, two-capacitor switched CMFB, Cs, Cf and trim arrays} -1200 -1700 0 0 0.4 0.4 {}
T {Bias: ibias diode, tail and cascode bias branches} 0 -1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1600 0 0 {name=MPB W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -1570 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 -1600 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -1630 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -1600 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {10 uA diode, W and L doubled with MPM: their match sets the output common mode} 40 -1560 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -1600 0 0 {name=MPM W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -1570 0 0 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 -1600 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 -1630 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -1600 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {10 uA into the tail diode, sized as MPB} 340 -1560 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -1600 0 0 {name=MPC W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -1570 0 0 {name=l9 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 580 -1600 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 -1630 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -1600 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {5 uA into the cascode bias stack, L as MPB} 640 -1560 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1400 0 0 {name=MNB W=7 L=2 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -1430 0 0 {name=l13 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 -1400 0 0 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 -1370 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -1400 0 0 {name=l16 sig_type=std_logic lab=vss}
T {tail diode at 10 uA, one finger of the tail's width, so the ratio of 6 holds at every corner} 340 -1360 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -1400 0 0 {name=MB1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -1430 0 0 {name=l17 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 580 -1400 0 0 {name=l18 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 620 -1370 0 0 {name=l19 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 620 -1400 0 0 {name=l20 sig_type=std_logic lab=vss}
T {two diodes put vbc near 1.2 V, pair drain near 0.56 V} 640 -1360 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -1200 0 0 {name=MB2 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -1230 0 0 {name=l21 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 580 -1200 0 0 {name=l22 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 620 -1170 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -1200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {lower diode of the stack} 640 -1160 0 0 0.16 0.16 {}
T {First stage: lvt pair, cascodes, current-source loads with a resistive common-mode sense} 1200 -1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1000 0 0 {name=MT W=42 L=2 nf=6 mult=1 ad=6.09 as=8.12 pd=43.74 ps=58.32 nrd=0.0069 nrs=0.0069 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -1030 0 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 -1000 0 0 {name=l26 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 -970 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -1000 0 0 {name=l28 sig_type=std_logic lab=vss}
T {60 uA tail, W/L=21 keeps it saturated at 0.27 V so the stage common-mode gain stays far below 0.1} 1240 -960 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -1200 0 0 {name=MM1 W=40 L=1 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -1230 0 0 {name=l29 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 980 -1200 0 0 {name=l30 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1020 -1170 0 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 -1200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {pair: W*L=40 for 1.2 mV offset sigma, near weak inversion for gm} 1040 -1160 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -1200 0 0 {name=MM2 W=40 L=1 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -1230 0 0 {name=l33 sig_type=std_logic lab=c1p}
C {lab_pin.sym} 1380 -1200 0 0 {name=l34 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1420 -1170 0 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1420 -1200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {pair: W*L=40 for 1.2 mV offset sigma, near weak inversion for gm} 1440 -1160 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -1400 0 0 {name=MC1 W=20 L=0.5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -1430 0 0 {name=l37 sig_type=std_logic lab=fn}
C {lab_pin.sym} 980 -1400 0 0 {name=l38 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1020 -1370 0 0 {name=l39 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 1020 -1400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {cascode removes the pair's gds (lvt has low ro)} 1040 -1360 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -1400 0 0 {name=MC2 W=20 L=0.5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -1430 0 0 {name=l41 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1380 -1400 0 0 {name=l42 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1420 -1370 0 0 {name=l43 sig_type=std_logic lab=c1p}
C {lab_pin.sym} 1420 -1400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {cascode removes the pair's gds} 1440 -1360 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -1600 0 0 {name=MLN W=29.5 L=3 nf=3 mult=1 ad=5.703 as=5.703 pd=40.49 ps=40.49 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -1570 0 0 {name=lnd sig_type=std_logic lab=fn}
C {lab_pin.sym} 780 -1600 0 0 {name=lng sig_type=std_logic lab=xc}
C {lab_pin.sym} 820 -1630 0 0 {name=lns sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -1600 0 0 {name=lnb sig_type=std_logic lab=vdd}
T {30 uA current-source load; L=3 keeps its gds under the 1.25 uS of the sense resistor} 840 -1560 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -1600 0 0 {name=MLP W=29.5 L=3 nf=3 mult=1 ad=5.703 as=5.703 pd=40.49 ps=40.49 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -1570 0 0 {name=lpd sig_type=std_logic lab=fp}
C {lab_pin.sym} 1680 -1600 0 0 {name=lpg sig_type=std_logic lab=xc}
C {lab_pin.sym} 1720 -1630 0 0 {name=lps sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -1600 0 0 {name=lpb sig_type=std_logic lab=vdd}
T {30 uA current-source load, same as MLN} 1740 -1560 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -1600 0 0 {name=RCN L=800 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -1630 0 0 {name=rcna sig_type=std_logic lab=fn}
C {lab_pin.sym} 1100 -1570 0 0 {name=rcnb sig_type=std_logic lab=xc}
C {lab_pin.sym} 1080 -1600 0 0 {name=rcns sig_type=std_logic lab=vss}
T {800 kOhm common-mode sense: sets the first-stage gain as gm1 R, no device ratio} 1140 -1560 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -1600 0 0 {name=RCP L=800 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -1630 0 0 {name=rcpa sig_type=std_logic lab=fp}
C {lab_pin.sym} 1400 -1570 0 0 {name=rcpb sig_type=std_logic lab=xc}
C {lab_pin.sym} 1380 -1600 0 0 {name=rcps sig_type=std_logic lab=vss}
T {800 kOhm common-mode sense} 1440 -1560 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -1800 0 0 {name=CRN model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -1830 0 0 {name=crna sig_type=std_logic lab=fn}
C {lab_pin.sym} 1100 -1770 0 0 {name=crnb sig_type=std_logic lab=xc}
T {bypass about 0.3 pF: keeps the local common-mode loop at 80 degrees or more} 1140 -1760 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -1800 0 0 {name=CRP model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -1830 0 0 {name=crpa sig_type=std_logic lab=fp}
C {lab_pin.sym} 1400 -1770 0 0 {name=crpb sig_type=std_logic lab=xc}
T {bypass, same as CRN} 1440 -1760 0 0 0.16 0.16 {}
T {Second stage: PMOS drivers, NMOS sinks on the CMFB node, Miller compensation} 2600 -1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -1600 0 0 {name=MDP W=72 L=2 nf=6 mult=1 ad=10.44 as=13.92 pd=73.74 ps=98.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -1570 0 0 {name=l61 sig_type=std_logic lab=ota_outp}
C {lab_pin.sym} 2580 -1600 0 0 {name=l62 sig_type=std_logic lab=fp}
C {lab_pin.sym} 2620 -1630 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -1600 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {110 uA driver at 3.66 times the load: gm for the reset pole; L=2 for gain} 2640 -1560 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -1600 0 0 {name=MDN W=72 L=2 nf=6 mult=1 ad=10.44 as=13.92 pd=73.74 ps=98.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -1570 0 0 {name=l65 sig_type=std_logic lab=ota_outn}
C {lab_pin.sym} 2980 -1600 0 0 {name=l66 sig_type=std_logic lab=fn}
C {lab_pin.sym} 3020 -1630 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -1600 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {110 uA driver at 3.66 times the load: gm for the reset pole; L=2 for gain} 3040 -1560 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -1300 0 0 {name=MSP W=18 L=1.5 nf=3 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -1330 0 0 {name=l69 sig_type=std_logic lab=ota_outp}
C {lab_pin.sym} 2580 -1300 0 0 {name=l70 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 2620 -1270 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 -1300 0 0 {name=l72 sig_type=std_logic lab=vss}
T {sink on the CMFB node; L=1.5 trades gain against CMFB gate load} 2640 -1260 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -1300 0 0 {name=MSN W=18 L=1.5 nf=3 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -1330 0 0 {name=l73 sig_type=std_logic lab=ota_outn}
C {lab_pin.sym} 2980 -1300 0 0 {name=l74 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 3020 -1270 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -1300 0 0 {name=l76 sig_type=std_logic lab=vss}
T {sink on the CMFB node; L=1.5 trades gain against CMFB gate load} 3040 -1260 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 -1600 0 0 {name=CCP model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 -1630 0 0 {name=l77 sig_type=std_logic lab=ota_outp}
C {lab_pin.sym} 3400 -1570 0 0 {name=l78 sig_type=std_logic lab=fp_z}
T {Miller cap about 2.05 pF for the amplify bandwidth; bottom plate on fp_z, where its substrate capacitance sees only RZ} 3440 -1560 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3400 -1300 0 0 {name=RZP L=5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3400 -1330 0 0 {name=l79 sig_type=std_logic lab=fp_z}
C {lab_pin.sym} 3400 -1270 0 0 {name=l80 sig_type=std_logic lab=fp}
C {lab_pin.sym} 3380 -1300 0 0 {name=l81 sig_type=std_logic lab=vss}
T {nulling resistor about 2.7 kOhm: LHP zero near p2} 3440 -1260 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 -1600 0 0 {name=CCN model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 3800 -1630 0 0 {name=l82 sig_type=std_logic lab=ota_outn}
C {lab_pin.sym} 3800 -1570 0 0 {name=l83 sig_type=std_logic lab=fn_z}
T {Miller cap} 3840 -1560 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3800 -1300 0 0 {name=RZN L=5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3800 -1330 0 0 {name=l84 sig_type=std_logic lab=fn_z}
C {lab_pin.sym} 3800 -1270 0 0 {name=l85 sig_type=std_logic lab=fn}
C {lab_pin.sym} 3780 -1300 0 0 {name=l86 sig_type=std_logic lab=vss}
T {nulling resistor} 3840 -1260 0 0 0.16 0.16 {}
T {Switches: lvt gates. Those at vcm on the summing side are NMOS only with half-width dummies, the rest transmission gates} 0 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -800 0 0 {name=MNS1P W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -830 0 0 {name=l87 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 -800 0 0 {name=l88 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 -770 0 0 {name=l89 sig_type=std_logic lab=sump}
C {lab_pin.sym} 20 -800 0 0 {name=l90 sig_type=std_logic lab=vss}
T {S1, NMOS only: about 0.5 kOhm at ss_cold at vcm, and a quarter of the old gate charge} 40 -760 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -800 0 0 {name=MDS1P W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -830 0 0 {name=l91 sig_type=std_logic lab=sump}
C {lab_pin.sym} 240 -800 0 0 {name=l92 sig_type=std_logic lab=rstb_b}
C {lab_pin.sym} 280 -770 0 0 {name=l93 sig_type=std_logic lab=sump}
C {lab_pin.sym} 280 -800 0 0 {name=l94 sig_type=std_logic lab=vss}
T {dummy at half width takes back the channel charge S1 leaves on the summing node} 300 -760 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -600 0 0 {name=MNS1N W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l95 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 -600 0 0 {name=l96 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 -570 0 0 {name=l97 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 20 -600 0 0 {name=l98 sig_type=std_logic lab=vss}
T {S1, n side} 40 -560 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -600 0 0 {name=MDS1N W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -630 0 0 {name=l99 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 240 -600 0 0 {name=l100 sig_type=std_logic lab=rstb_b}
C {lab_pin.sym} 280 -570 0 0 {name=l101 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 280 -600 0 0 {name=l102 sig_type=std_logic lab=vss}
T {dummy, same as MDS1P} 300 -560 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=MNS2P W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l103 sig_type=std_logic lab=sump}
C {lab_pin.sym} -20 -400 0 0 {name=l104 sig_type=std_logic lab=rsta}
C {lab_pin.sym} 20 -370 0 0 {name=l105 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 -400 0 0 {name=l106 sig_type=std_logic lab=vss}
T {S2: 5 kOhm settles the summing node in 4 ns} 40 -360 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -400 0 0 {name=MPS2P W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -370 0 0 {name=l107 sig_type=std_logic lab=sump}
C {lab_pin.sym} 240 -400 0 0 {name=l108 sig_type=std_logic lab=rsta_b}
C {lab_pin.sym} 280 -430 0 0 {name=l109 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 280 -400 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MNS2N W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l111 sig_type=std_logic lab=sumn}
C {lab_pin.sym} -20 -200 0 0 {name=l112 sig_type=std_logic lab=rsta}
C {lab_pin.sym} 20 -170 0 0 {name=l113 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 -200 0 0 {name=l114 sig_type=std_logic lab=vss}
T {S2, n side} 40 -160 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -200 0 0 {name=MPS2N W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -170 0 0 {name=l115 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 240 -200 0 0 {name=l116 sig_type=std_logic lab=rsta_b}
C {lab_pin.sym} 280 -230 0 0 {name=l117 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 280 -200 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNTIP W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l119 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l120 sig_type=std_logic lab=rsta}
C {lab_pin.sym} 20 30 0 0 {name=l121 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 0 0 0 {name=l122 sig_type=std_logic lab=vss}
T {tie: 2 kOhm holds the output at vcm against the OTA} 40 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MPTIP W=8 L=0.35 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l123 sig_type=std_logic lab=outp}
C {lab_pin.sym} 240 0 0 0 {name=l124 sig_type=std_logic lab=rsta_b}
C {lab_pin.sym} 280 -30 0 0 {name=l125 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 280 0 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNTIN W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l127 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 200 0 0 {name=l128 sig_type=std_logic lab=rsta}
C {lab_pin.sym} 20 230 0 0 {name=l129 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 200 0 0 {name=l130 sig_type=std_logic lab=vss}
T {tie, n side} 40 240 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 200 0 0 {name=MPTIN W=8 L=0.35 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l131 sig_type=std_logic lab=outn}
C {lab_pin.sym} 240 200 0 0 {name=l132 sig_type=std_logic lab=rsta_b}
C {lab_pin.sym} 280 170 0 0 {name=l133 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 280 200 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MNCL W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l135 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} -20 400 0 0 {name=l136 sig_type=std_logic lab=rsta}
C {lab_pin.sym} 20 430 0 0 {name=l137 sig_type=std_logic lab=vclamp}
C {lab_pin.sym} 20 400 0 0 {name=l138 sig_type=std_logic lab=vss}
T {clamp: holds the CMFB node at vclamp in RST-a} 40 440 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 400 0 0 {name=MPCL W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 430 0 0 {name=l139 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 240 400 0 0 {name=l140 sig_type=std_logic lab=rsta_b}
C {lab_pin.sym} 280 370 0 0 {name=l141 sig_type=std_logic lab=vclamp}
C {lab_pin.sym} 280 400 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -800 0 0 {name=MNCTP W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -830 0 0 {name=l143 sig_type=std_logic lab=ctp}
C {lab_pin.sym} 780 -800 0 0 {name=l144 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 820 -770 0 0 {name=l145 sig_type=std_logic lab=sump}
C {lab_pin.sym} 820 -800 0 0 {name=l146 sig_type=std_logic lab=vss}
T {Cs top to summing node: 2 kOhm with Cs puts its pole near 300 MHz} 840 -760 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 -800 0 0 {name=MDCTP W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 -830 0 0 {name=l147 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1040 -800 0 0 {name=l148 sig_type=std_logic lab=ctop_b}
C {lab_pin.sym} 1080 -770 0 0 {name=l149 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1080 -800 0 0 {name=l150 sig_type=std_logic lab=vss}
T {dummy at half width on the summing-node side of the top-plate switch} 1100 -760 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -600 0 0 {name=MNCTN W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -630 0 0 {name=l151 sig_type=std_logic lab=ctn}
C {lab_pin.sym} 780 -600 0 0 {name=l152 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 820 -570 0 0 {name=l153 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 820 -600 0 0 {name=l154 sig_type=std_logic lab=vss}
T {Cs top, n side} 840 -560 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 -600 0 0 {name=MDCTN W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 -630 0 0 {name=l155 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1040 -600 0 0 {name=l156 sig_type=std_logic lab=ctop_b}
C {lab_pin.sym} 1080 -570 0 0 {name=l157 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1080 -600 0 0 {name=l158 sig_type=std_logic lab=vss}
T {dummy, same as MDCTP} 1100 -560 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -400 0 0 {name=MNCHP W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l159 sig_type=std_logic lab=ctp}
C {lab_pin.sym} 780 -400 0 0 {name=l160 sig_type=std_logic lab=chold}
C {lab_pin.sym} 820 -370 0 0 {name=l161 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 820 -400 0 0 {name=l162 sig_type=std_logic lab=vss}
T {Cs top to vcm in hold: 4 kOhm, 1 ns with Cs} 840 -360 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 -400 0 0 {name=MDCHP W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 -430 0 0 {name=l163 sig_type=std_logic lab=ctp}
C {lab_pin.sym} 1040 -400 0 0 {name=l164 sig_type=std_logic lab=chold_b}
C {lab_pin.sym} 1080 -370 0 0 {name=l165 sig_type=std_logic lab=ctp}
C {lab_pin.sym} 1080 -400 0 0 {name=l166 sig_type=std_logic lab=vss}
T {dummy at half width on the Cs side of the hold switch} 1100 -360 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=MNCHN W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l167 sig_type=std_logic lab=ctn}
C {lab_pin.sym} 780 -200 0 0 {name=l168 sig_type=std_logic lab=chold}
C {lab_pin.sym} 820 -170 0 0 {name=l169 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 820 -200 0 0 {name=l170 sig_type=std_logic lab=vss}
T {Cs top to vcm, n side} 840 -160 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 -200 0 0 {name=MDCHN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 -230 0 0 {name=l171 sig_type=std_logic lab=ctn}
C {lab_pin.sym} 1040 -200 0 0 {name=l172 sig_type=std_logic lab=chold_b}
C {lab_pin.sym} 1080 -170 0 0 {name=l173 sig_type=std_logic lab=ctn}
C {lab_pin.sym} 1080 -200 0 0 {name=l174 sig_type=std_logic lab=vss}
T {dummy, same as MDCHP} 1100 -160 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MNRGP W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l175 sig_type=std_logic lab=gbp}
C {lab_pin.sym} 780 0 0 0 {name=l176 sig_type=std_logic lab=rsta}
C {lab_pin.sym} 820 30 0 0 {name=l177 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 820 0 0 0 {name=l178 sig_type=std_logic lab=vss}
T {bridge reset: smallest device keeps the bridge node parasitic low} 840 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 0 0 0 {name=MPRGP W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 30 0 0 {name=l179 sig_type=std_logic lab=gbp}
C {lab_pin.sym} 1040 0 0 0 {name=l180 sig_type=std_logic lab=rsta_b}
C {lab_pin.sym} 1080 -30 0 0 {name=l181 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1080 0 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MNRGN W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l183 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 780 200 0 0 {name=l184 sig_type=std_logic lab=rsta}
C {lab_pin.sym} 820 230 0 0 {name=l185 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 820 200 0 0 {name=l186 sig_type=std_logic lab=vss}
T {bridge reset} 840 240 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 200 0 0 {name=MPRGN W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 230 0 0 {name=l187 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 1040 200 0 0 {name=l188 sig_type=std_logic lab=rsta_b}
C {lab_pin.sym} 1080 170 0 0 {name=l189 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1080 200 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=MNROP W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l191 sig_type=std_logic lab=obp}
C {lab_pin.sym} 780 400 0 0 {name=l192 sig_type=std_logic lab=rsta}
C {lab_pin.sym} 820 430 0 0 {name=l193 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 820 400 0 0 {name=l194 sig_type=std_logic lab=vss}
T {bridge reset} 840 440 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 400 0 0 {name=MPROP W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 430 0 0 {name=l195 sig_type=std_logic lab=obp}
C {lab_pin.sym} 1040 400 0 0 {name=l196 sig_type=std_logic lab=rsta_b}
C {lab_pin.sym} 1080 370 0 0 {name=l197 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1080 400 0 0 {name=l198 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MNRON W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l199 sig_type=std_logic lab=obn}
C {lab_pin.sym} 780 600 0 0 {name=l200 sig_type=std_logic lab=rsta}
C {lab_pin.sym} 820 630 0 0 {name=l201 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 820 600 0 0 {name=l202 sig_type=std_logic lab=vss}
T {bridge reset} 840 640 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 600 0 0 {name=MPRON W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 630 0 0 {name=l203 sig_type=std_logic lab=obn}
C {lab_pin.sym} 1040 600 0 0 {name=l204 sig_type=std_logic lab=rsta_b}
C {lab_pin.sym} 1080 570 0 0 {name=l205 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1080 600 0 0 {name=l206 sig_type=std_logic lab=vdd}
T {Capacitors: every one is a whole number of MIM units (W=2 L=2), each a separate instance} 2000 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -800 0 0 {name=CMP[13:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -830 0 0 {name=l207 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 2000 -770 0 0 {name=l208 sig_type=std_logic lab=outp}
T {CMFB: 14 units from outp to the control node} 2040 -760 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -800 0 0 {name=CMN[13:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 -830 0 0 {name=l209 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 2300 -770 0 0 {name=l210 sig_type=std_logic lab=outn}
T {CMFB: 14 units from outn} 2340 -760 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -800 0 0 {name=CSP[27:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -830 0 0 {name=l211 sig_type=std_logic lab=ctp}
C {lab_pin.sym} 2600 -770 0 0 {name=l212 sig_type=std_logic lab=bsp}
T {Cs: 28 units} 2640 -760 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -800 0 0 {name=CFP[27:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 -830 0 0 {name=l213 sig_type=std_logic lab=sump}
C {lab_pin.sym} 2900 -770 0 0 {name=l214 sig_type=std_logic lab=bfp}
T {Cf: 28 units} 2940 -760 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -800 0 0 {name=CGTP0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 -830 0 0 {name=l215 sig_type=std_logic lab=gbp}
C {lab_pin.sym} 3200 -770 0 0 {name=l216 sig_type=std_logic lab=gtp0}
T {gain trim 1} 3240 -760 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3450 -800 0 0 {name=CGTP1[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3450 -830 0 0 {name=l217 sig_type=std_logic lab=gbp}
C {lab_pin.sym} 3450 -770 0 0 {name=l218 sig_type=std_logic lab=gtp1}
T {gain trim 2} 3490 -760 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 -800 0 0 {name=CGTP2[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3700 -830 0 0 {name=l219 sig_type=std_logic lab=gbp}
C {lab_pin.sym} 3700 -770 0 0 {name=l220 sig_type=std_logic lab=gtp2}
T {gain trim 4} 3740 -760 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3950 -800 0 0 {name=CGTP3[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3950 -830 0 0 {name=l221 sig_type=std_logic lab=gbp}
C {lab_pin.sym} 3950 -770 0 0 {name=l222 sig_type=std_logic lab=gtp3}
T {gain trim 8} 3990 -760 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -800 0 0 {name=CGTP4[15:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 -830 0 0 {name=l223 sig_type=std_logic lab=gbp}
C {lab_pin.sym} 4200 -770 0 0 {name=l224 sig_type=std_logic lab=gtp4}
T {gain trim 16} 4240 -760 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -500 0 0 {name=CGBP model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 -530 0 0 {name=l225 sig_type=std_logic lab=sump}
C {lab_pin.sym} 3200 -470 0 0 {name=l226 sig_type=std_logic lab=gbp}
T {gain bridge: 1 unit} 3240 -460 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3450 -500 0 0 {name=CGSP[59:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3450 -530 0 0 {name=l227 sig_type=std_logic lab=gbp}
C {lab_pin.sym} 3450 -470 0 0 {name=l228 sig_type=std_logic lab=vss}
T {gain shunt: 60 units, 92 on the bridge node, which centres the step and range rows over mismatch} 3490 -460 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 -800 0 0 {name=COTP0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 4600 -830 0 0 {name=l229 sig_type=std_logic lab=obp}
C {lab_pin.sym} 4600 -770 0 0 {name=l230 sig_type=std_logic lab=otp0}
T {offset trim 1} 4640 -760 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4850 -800 0 0 {name=COTP1[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 4850 -830 0 0 {name=l231 sig_type=std_logic lab=obp}
C {lab_pin.sym} 4850 -770 0 0 {name=l232 sig_type=std_logic lab=otp1}
T {offset trim 2} 4890 -760 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 -800 0 0 {name=COTP2[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5100 -830 0 0 {name=l233 sig_type=std_logic lab=obp}
C {lab_pin.sym} 5100 -770 0 0 {name=l234 sig_type=std_logic lab=otp2}
T {offset trim 4} 5140 -760 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5350 -800 0 0 {name=COTP3[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5350 -830 0 0 {name=l235 sig_type=std_logic lab=obp}
C {lab_pin.sym} 5350 -770 0 0 {name=l236 sig_type=std_logic lab=otp3}
T {offset trim 8} 5390 -760 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 -500 0 0 {name=COBP model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 4600 -530 0 0 {name=l237 sig_type=std_logic lab=sump}
C {lab_pin.sym} 4600 -470 0 0 {name=l238 sig_type=std_logic lab=obp}
T {offset bridge: 1 unit} 4640 -460 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4850 -500 0 0 {name=COSP[20:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 4850 -530 0 0 {name=l239 sig_type=std_logic lab=obp}
C {lab_pin.sym} 4850 -470 0 0 {name=l240 sig_type=std_logic lab=vss}
T {offset shunt: 21 units, 37 on the bridge node} 4890 -460 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=CSN[27:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l241 sig_type=std_logic lab=ctn}
C {lab_pin.sym} 2600 30 0 0 {name=l242 sig_type=std_logic lab=bsn}
T {Cs: 28 units} 2640 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 0 0 0 {name=CFN[27:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 0 {name=l243 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 2900 30 0 0 {name=l244 sig_type=std_logic lab=bfn}
T {Cf: 28 units} 2940 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 0 0 0 {name=CGTN0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 0 {name=l245 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 3200 30 0 0 {name=l246 sig_type=std_logic lab=gtn0}
T {gain trim 1} 3240 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3450 0 0 0 {name=CGTN1[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3450 -30 0 0 {name=l247 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 3450 30 0 0 {name=l248 sig_type=std_logic lab=gtn1}
T {gain trim 2} 3490 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 0 0 0 {name=CGTN2[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3700 -30 0 0 {name=l249 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 3700 30 0 0 {name=l250 sig_type=std_logic lab=gtn2}
T {gain trim 4} 3740 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3950 0 0 0 {name=CGTN3[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3950 -30 0 0 {name=l251 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 3950 30 0 0 {name=l252 sig_type=std_logic lab=gtn3}
T {gain trim 8} 3990 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 0 0 0 {name=CGTN4[15:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 -30 0 0 {name=l253 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 4200 30 0 0 {name=l254 sig_type=std_logic lab=gtn4}
T {gain trim 16} 4240 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 300 0 0 {name=CGBN model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 270 0 0 {name=l255 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 3200 330 0 0 {name=l256 sig_type=std_logic lab=gbn}
T {gain bridge: 1 unit} 3240 340 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3450 300 0 0 {name=CGSN[59:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3450 270 0 0 {name=l257 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 3450 330 0 0 {name=l258 sig_type=std_logic lab=vss}
T {gain shunt: 60 units, 92 on the bridge node, which centres the step and range rows over mismatch} 3490 340 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 0 0 0 {name=COTN0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 4600 -30 0 0 {name=l259 sig_type=std_logic lab=obn}
C {lab_pin.sym} 4600 30 0 0 {name=l260 sig_type=std_logic lab=otn0}
T {offset trim 1} 4640 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4850 0 0 0 {name=COTN1[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 4850 -30 0 0 {name=l261 sig_type=std_logic lab=obn}
C {lab_pin.sym} 4850 30 0 0 {name=l262 sig_type=std_logic lab=otn1}
T {offset trim 2} 4890 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 0 0 0 {name=COTN2[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5100 -30 0 0 {name=l263 sig_type=std_logic lab=obn}
C {lab_pin.sym} 5100 30 0 0 {name=l264 sig_type=std_logic lab=otn2}
T {offset trim 4} 5140 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5350 0 0 0 {name=COTN3[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 5350 -30 0 0 {name=l265 sig_type=std_logic lab=obn}
C {lab_pin.sym} 5350 30 0 0 {name=l266 sig_type=std_logic lab=otn3}
T {offset trim 8} 5390 40 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 300 0 0 {name=COBN model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 4600 270 0 0 {name=l267 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 4600 330 0 0 {name=l268 sig_type=std_logic lab=obn}
T {offset bridge: 1 unit} 4640 340 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4850 300 0 0 {name=COSN[20:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 4850 270 0 0 {name=l269 sig_type=std_logic lab=obn}
C {lab_pin.sym} 4850 330 0 0 {name=l270 sig_type=std_logic lab=vss}
T {offset shunt: 21 units, 37 on the bridge node} 4890 340 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -1600 0 0 {name=CXP model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 -1630 0 0 {name=lcxp1 sig_type=std_logic lab=fp_z}
C {lab_pin.sym} 4200 -1570 0 0 {name=lcxp2 sig_type=std_logic lab=fxp}
T {added to the Miller capacitor only in RST-b, where the loop has unity feedback} 4240 -1560 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 -1600 0 0 {name=CXN model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 4600 -1630 0 0 {name=lcxn1 sig_type=std_logic lab=fn_z}
C {lab_pin.sym} 4600 -1570 0 0 {name=lcxn2 sig_type=std_logic lab=fxn}
T {same as CXP} 4640 -1560 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 -1300 0 0 {name=MXP W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 -1330 0 0 {name=lmxp1 sig_type=std_logic lab=fxp}
C {lab_pin.sym} 4180 -1300 0 0 {name=lmxp2 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 4220 -1270 0 0 {name=lmxp3 sig_type=std_logic lab=ota_outp}
C {lab_pin.sym} 4220 -1300 0 0 {name=lmxp4 sig_type=std_logic lab=vss}
T {switch at the output, where the level sits near vcm in reset} 4240 -1260 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 -1300 0 0 {name=MXN W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 -1330 0 0 {name=lmxn1 sig_type=std_logic lab=fxn}
C {lab_pin.sym} 4580 -1300 0 0 {name=lmxn2 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 4620 -1270 0 0 {name=lmxn3 sig_type=std_logic lab=ota_outn}
C {lab_pin.sym} 4620 -1300 0 0 {name=lmxn4 sig_type=std_logic lab=vss}
T {same as MXP} 4640 -1260 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 -1000 0 0 {name=MXAP W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 -1030 0 0 {name=lmxap1 sig_type=std_logic lab=fxp}
C {lab_pin.sym} 4180 -1000 0 0 {name=lmxap2 sig_type=std_logic lab=rsta}
C {lab_pin.sym} 4220 -970 0 0 {name=lmxap3 sig_type=std_logic lab=ota_outp}
C {lab_pin.sym} 4220 -1000 0 0 {name=lmxap4 sig_type=std_logic lab=vss}
T {closed in RST-a too, so that fxp starts RST-b at the tied output level} 4240 -960 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 -1000 0 0 {name=MXAN W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4620 -1030 0 0 {name=lmxan1 sig_type=std_logic lab=fxn}
C {lab_pin.sym} 4580 -1000 0 0 {name=lmxan2 sig_type=std_logic lab=rsta}
C {lab_pin.sym} 4620 -970 0 0 {name=lmxan3 sig_type=std_logic lab=ota_outn}
C {lab_pin.sym} 4620 -1000 0 0 {name=lmxan4 sig_type=std_logic lab=vss}
T {same as MXAP} 4640 -960 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5000 -1000 0 0 {name=MEQ W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5020 -1030 0 0 {name=lmeq1 sig_type=std_logic lab=fp}
C {lab_pin.sym} 4980 -1000 0 0 {name=lmeq2 sig_type=std_logic lab=rsta}
C {lab_pin.sym} 5020 -970 0 0 {name=lmeq3 sig_type=std_logic lab=fn}
C {lab_pin.sym} 5020 -1000 0 0 {name=lmeq4 sig_type=std_logic lab=vss}
T {joins the first-stage outputs in RST-a, so that the open-loop OTA's offset cannot push the output stage's common-mode current through the ties} 5040 -960 0 0 0.16 0.16 {}
