v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock generator: non-overlapping phases, enable latches, switch drivers} -200 -720 0 0 0.6 0.6 {}
T {Top-plate drives (rstb ctop chold) take the early phases p1e p2e, bottom-plate drives the late phases p1d p2d.
rsta takes the late phases too, because no bottom plate moves where it opens.
A phi1 enable is latched while phi2 is high, a phi2 enable while phi1 is high, so only the phases set drive edges.
A drive spanning several half phases is e1 e2 + e1 phi1 + e2 phi2, which holds it high across the gaps.
Inputs enter on the left and the drives leave on the right. Each cell's schematic gives its device sizes and their reasons.} -200 -640 0 0 0.3 0.3 {}
T {clock input buffer} -200 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -380 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -200 -350 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -200 -160 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} -200 170 0 0 {name=p3 lab=en1_rsta}
C {devices/ipin.sym} -200 340 0 0 {name=p4 lab=en1_rstb}
C {devices/ipin.sym} -200 510 0 0 {name=p5 lab=en1_track}
C {devices/ipin.sym} -200 680 0 0 {name=p6 lab=en1_sum}
C {devices/ipin.sym} -200 850 0 0 {name=p7 lab=en1_flip}
C {devices/ipin.sym} -200 1020 0 0 {name=p8 lab=en1_hold}
C {devices/ipin.sym} -200 1250 0 0 {name=p9 lab=en2_rsta}
C {devices/ipin.sym} -200 1420 0 0 {name=p10 lab=en2_rstb}
C {devices/ipin.sym} -200 1590 0 0 {name=p11 lab=en2_track}
C {devices/ipin.sym} -200 1760 0 0 {name=p12 lab=en2_sum}
C {devices/ipin.sym} -200 1930 0 0 {name=p13 lab=en2_orst}
C {devices/ipin.sym} -200 2100 0 0 {name=p14 lab=en2_flip}
C {devices/ipin.sym} -200 2270 0 0 {name=p15 lab=en2_cso}
C {devices/ipin.sym} -200 2440 0 0 {name=p16 lab=en2_amp}
C {devices/ipin.sym} -200 2610 0 0 {name=p17 lab=en2_cmp}
C {devices/ipin.sym} -200 2780 0 0 {name=p18 lab=en2_forcep}
C {devices/ipin.sym} -200 2950 0 0 {name=p19 lab=en2_forcen}
C {devices/ipin.sym} -200 3210 0 0 {name=p20 lab=hi}
C {devices/ipin.sym} -200 3410 0 0 {name=p21 lab=lo}
C {devices/opin.sym} 2040 180 0 0 {name=p22 lab=rsta}
C {devices/opin.sym} 2040 220 0 0 {name=p23 lab=rsta_b}
C {devices/opin.sym} 2040 420 0 0 {name=p24 lab=rstb}
C {devices/opin.sym} 2040 460 0 0 {name=p25 lab=rstb_b}
C {devices/opin.sym} 2040 660 0 0 {name=p26 lab=ctop}
C {devices/opin.sym} 2040 700 0 0 {name=p27 lab=ctop_b}
C {devices/opin.sym} 2040 900 0 0 {name=p28 lab=chold}
C {devices/opin.sym} 2040 940 0 0 {name=p29 lab=chold_b}
C {devices/opin.sym} 2040 1140 0 0 {name=p30 lab=trk}
C {devices/opin.sym} 2040 1180 0 0 {name=p31 lab=trk_b}
C {devices/opin.sym} 2040 1380 0 0 {name=p32 lab=flip}
C {devices/opin.sym} 2040 1420 0 0 {name=p33 lab=flip_b}
C {devices/opin.sym} 2040 1620 0 0 {name=p34 lab=cso}
C {devices/opin.sym} 2040 1660 0 0 {name=p35 lab=cso_b}
C {devices/opin.sym} 2040 1860 0 0 {name=p36 lab=dacp}
C {devices/opin.sym} 2040 1900 0 0 {name=p37 lab=dacp_b}
C {devices/opin.sym} 2040 2100 0 0 {name=p38 lab=dacz}
C {devices/opin.sym} 2040 2140 0 0 {name=p39 lab=dacz_b}
C {devices/opin.sym} 2040 2340 0 0 {name=p40 lab=dacn}
C {devices/opin.sym} 2040 2380 0 0 {name=p41 lab=dacn_b}
C {devices/opin.sym} 2040 2580 0 0 {name=p42 lab=ostep}
C {devices/opin.sym} 2040 2620 0 0 {name=p43 lab=ostep_b}
C {devices/opin.sym} 2040 2820 0 0 {name=p44 lab=orst}
C {devices/opin.sym} 2040 2860 0 0 {name=p45 lab=orst_b}
C {devices/opin.sym} 2040 3130 0 0 {name=p46 lab=strobe}
C {clockgen_inv.sym} 0 -160 0 0 {name=xclock1}
C {clockgen_inv.sym} 160 -160 0 0 {name=xclock2}
C {clockgen_phase.sym} 720 -160 0 0 {name=xphase1}
C {clockgen_phase.sym} 720 0 0 0 {name=xphase2}
C {clockgen_inv.sym} 1720 -140 0 0 {name=xlatch_clock1a}
C {clockgen_inv.sym} 1880 -140 0 0 {name=xlatch_clock1b}
C {clockgen_inv.sym} 2040 -140 0 0 {name=xlatch_clock1c}
C {clockgen_inv.sym} 2200 -140 0 0 {name=xlatch_clock1d}
C {clockgen_inv.sym} 1720 -20 0 0 {name=xlatch_clock2a}
C {clockgen_inv.sym} 1880 -20 0 0 {name=xlatch_clock2b}
C {clockgen_inv.sym} 2040 -20 0 0 {name=xlatch_clock2c}
C {clockgen_inv.sym} 2200 -20 0 0 {name=xlatch_clock2d}
C {clockgen_latch.sym} 200 200 0 0 {name=xlatch_e1rsta}
C {clockgen_latch.sym} 200 370 0 0 {name=xlatch_e1rstb}
C {clockgen_latch.sym} 200 540 0 0 {name=xlatch_e1track}
C {clockgen_latch.sym} 200 710 0 0 {name=xlatch_e1sum}
C {clockgen_latch.sym} 200 880 0 0 {name=xlatch_e1flip}
C {clockgen_latch.sym} 200 1050 0 0 {name=xlatch_e1hold}
C {clockgen_latch.sym} 200 1280 0 0 {name=xlatch_e2rsta}
C {clockgen_latch.sym} 200 1450 0 0 {name=xlatch_e2rstb}
C {clockgen_latch.sym} 200 1620 0 0 {name=xlatch_e2track}
C {clockgen_latch.sym} 200 1790 0 0 {name=xlatch_e2sum}
C {clockgen_latch.sym} 200 1960 0 0 {name=xlatch_e2orst}
C {clockgen_latch.sym} 200 2130 0 0 {name=xlatch_e2flip}
C {clockgen_latch.sym} 200 2300 0 0 {name=xlatch_e2cso}
C {clockgen_latch.sym} 200 2470 0 0 {name=xlatch_e2amp}
C {clockgen_latch.sym} 200 2640 0 0 {name=xlatch_e2cmp}
C {clockgen_latch.sym} 200 2810 0 0 {name=xlatch_e2forcep}
C {clockgen_latch.sym} 200 2980 0 0 {name=xlatch_e2forcen}
C {clockgen_inv.sym} -60 3210 0 0 {name=xhi_b}
C {clockgen_inv.sym} -60 3410 0 0 {name=xlo_b}
C {clockgen_nor2.sym} 80 3220 0 0 {name=xplus}
C {clockgen_nor2.sym} 80 3420 0 0 {name=xminus}
C {clockgen_latch.sym} 300 3250 0 0 {name=xlatch_dp}
C {clockgen_latch.sym} 300 3450 0 0 {name=xlatch_dn}
C {clockgen_span.sym} 900 200 0 0 {name=xspan_rsta}
C {clockgen_driver_small.sym} 1160 200 0 0 {name=xdrive_rsta}
C {clockgen_span.sym} 900 440 0 0 {name=xspan_rstb}
C {clockgen_driver_small.sym} 1160 440 0 0 {name=xdrive_rstb}
C {clockgen_span.sym} 900 680 0 0 {name=xspan_ctop}
C {clockgen_driver_ctop.sym} 1160 680 0 0 {name=xdrive_ctop}
C {clockgen_span.sym} 900 1160 0 0 {name=xspan_trk}
C {clockgen_driver.sym} 1160 1160 0 0 {name=xdrive_trk}
C {clockgen_span.sym} 900 1400 0 0 {name=xspan_flip}
C {clockgen_driver.sym} 1160 1400 0 0 {name=xdrive_flip}
C {clockgen_span.sym} 900 1640 0 0 {name=xspan_cso}
C {clockgen_driver.sym} 1160 1640 0 0 {name=xdrive_cso}
C {clockgen_span.sym} 900 2600 0 0 {name=xspan_ostep}
C {clockgen_driver.sym} 1160 2600 0 0 {name=xdrive_ostep}
C {clockgen_span.sym} 900 2840 0 0 {name=xspan_orst}
C {clockgen_driver.sym} 1160 2840 0 0 {name=xdrive_orst}
C {clockgen_nand2.sym} 920 920 0 0 {name=xgate_chold}
C {clockgen_driver_small.sym} 1160 920 0 0 {name=xdrive_chold}
C {clockgen_nand2.sym} 0 3690 0 0 {name=xselect_plus_decision}
C {clockgen_inv.sym} 0 3800 0 0 {name=xforce_plus_b}
C {clockgen_nand2.sym} 200 3700 0 0 {name=xselect_plus}
C {clockgen_nand2.sym} 0 3950 0 0 {name=xselect_minus_decision}
C {clockgen_inv.sym} 0 4060 0 0 {name=xforce_minus_b}
C {clockgen_nand2.sym} 200 3960 0 0 {name=xselect_minus}
C {clockgen_inv.sym} 0 4210 0 0 {name=xselect_plus_b}
C {clockgen_nor2.sym} 200 4220 0 0 {name=xselect_zero}
C {clockgen_nand3.sym} 920 1880 0 0 {name=xgate_dacp}
C {clockgen_nand4.sym} 920 2360 0 0 {name=xgate_dacn}
C {clockgen_nand3.sym} 920 2120 0 0 {name=xgate_dacz}
C {clockgen_driver.sym} 1160 1880 0 0 {name=xdrive_dacp}
C {clockgen_driver.sym} 1160 2360 0 0 {name=xdrive_dacn}
C {clockgen_driver.sym} 1160 2120 0 0 {name=xdrive_dacz}
C {clockgen_nand2.sym} 700 3120 0 0 {name=xstrobe_gate}
C {clockgen_inv.sym} 860 3380 0 0 {name=xstrobe_start}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3270 0 0 {name=Msdn0 W=0.42 L=8.0 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3170 0 0 {name=Msdn1 W=0.42 L=8.0 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3070 0 0 {name=Msdp W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3220 0 0 {name=Msdc W=4.0 L=4.0 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {clockgen_inv.sym} 1420 3120 0 0 {name=xstrobe_threshold}
C {clockgen_nor2.sym} 1600 3130 0 0 {name=xstrobe_stop}
C {clockgen_inv.sym} 1780 3130 0 0 {name=xstrobe_buffer}
C {sky130_fd_pr/nfet_01v8.sym} 1940 3180 0 0 {name=Msto2n W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1940 3080 0 0 {name=Msto2p W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 -200 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -120 0 1 {name=l2 sig_type=std_logic lab=vss}
T {small load on the clock pin} -40 -106 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -120 0 1 {name=l4 sig_type=std_logic lab=vss}
N 40 -160 80 -160 {}
N 80 -160 120 -160 {}
C {lab_wire.sym} 80 -160 0 0 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 200 -160 0 1 {name=l6 sig_type=std_logic lab=ck}
N -200 -160 -40 -160 {}
T {non-overlapping phases} 500 -260 0 0 0.4 0.4 {}
C {lab_pin.sym} 720 -220 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -180 0 0 {name=l9 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 640 -140 0 0 {name=l10 sig_type=std_logic lab=p2d}
N 800 -180 860 -180 {}
C {lab_pin.sym} 860 -180 0 1 {name=l11 sig_type=std_logic lab=p1e}
N 800 -140 860 -140 {}
C {lab_pin.sym} 860 -140 0 1 {name=l12 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 720 -60 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 60 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -20 0 0 {name=l15 sig_type=std_logic lab=ck}
C {lab_pin.sym} 640 20 0 0 {name=l16 sig_type=std_logic lab=p1d}
N 800 -20 860 -20 {}
C {lab_pin.sym} 860 -20 0 1 {name=l17 sig_type=std_logic lab=p2e}
N 800 20 860 20 {}
C {lab_pin.sym} 860 20 0 1 {name=l18 sig_type=std_logic lab=p2d}
T {enable latch clocks} 1660 -260 0 0 0.4 0.4 {}
C {lab_pin.sym} 1720 -180 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {latch opens after the phase} 1680 -86 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 -140 0 0 {name=l21 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 1880 -180 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -100 0 1 {name=l23 sig_type=std_logic lab=vss}
N 1760 -140 1800 -140 {}
N 1800 -140 1840 -140 {}
C {lab_wire.sym} 1800 -140 0 0 {name=l24 sig_type=std_logic lab=l1x}
C {lab_pin.sym} 2040 -180 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 -100 0 1 {name=l26 sig_type=std_logic lab=vss}
N 1920 -140 1960 -140 {}
N 1960 -140 2000 -140 {}
C {lab_wire.sym} 1960 -140 0 0 {name=l27 sig_type=std_logic lab=l1y}
C {lab_pin.sym} 2200 -180 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 -100 0 1 {name=l29 sig_type=std_logic lab=vss}
N 2080 -140 2120 -140 {}
N 2120 -140 2160 -140 {}
C {lab_wire.sym} 2120 -140 0 0 {name=l30 sig_type=std_logic lab=l1b}
C {lab_pin.sym} 2240 -140 0 1 {name=l31 sig_type=std_logic lab=l1}
C {lab_pin.sym} 1720 -60 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 20 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 -20 0 0 {name=l34 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 1880 -60 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 20 0 1 {name=l36 sig_type=std_logic lab=vss}
N 1760 -20 1800 -20 {}
N 1800 -20 1840 -20 {}
C {lab_wire.sym} 1800 -20 0 0 {name=l37 sig_type=std_logic lab=l2x}
C {lab_pin.sym} 2040 -60 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 20 0 1 {name=l39 sig_type=std_logic lab=vss}
N 1920 -20 1960 -20 {}
N 1960 -20 2000 -20 {}
C {lab_wire.sym} 1960 -20 0 0 {name=l40 sig_type=std_logic lab=l2y}
C {lab_pin.sym} 2200 -60 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 20 0 1 {name=l42 sig_type=std_logic lab=vss}
N 2080 -20 2120 -20 {}
N 2120 -20 2160 -20 {}
C {lab_wire.sym} 2120 -20 0 0 {name=l43 sig_type=std_logic lab=l2b}
C {lab_pin.sym} 2240 -20 0 1 {name=l44 sig_type=std_logic lab=l2}
T {phi1 enable latches, open while phi2 is high} -200 90 0 0 0.4 0.4 {}
C {lab_pin.sym} 200 130 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 270 0 1 {name=l46 sig_type=std_logic lab=vss}
N -200 170 130 170 {}
C {lab_pin.sym} 130 210 0 0 {name=l47 sig_type=std_logic lab=l2}
C {lab_pin.sym} 130 230 0 0 {name=l48 sig_type=std_logic lab=l2b}
N 270 170 350 170 {}
C {lab_pin.sym} 350 170 0 1 {name=l49 sig_type=std_logic lab=e1rsta}
C {lab_pin.sym} 200 300 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 440 0 1 {name=l51 sig_type=std_logic lab=vss}
N -200 340 130 340 {}
C {lab_pin.sym} 130 380 0 0 {name=l52 sig_type=std_logic lab=l2}
C {lab_pin.sym} 130 400 0 0 {name=l53 sig_type=std_logic lab=l2b}
N 270 340 350 340 {}
C {lab_pin.sym} 350 340 0 1 {name=l54 sig_type=std_logic lab=e1rstb}
C {lab_pin.sym} 200 470 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 610 0 1 {name=l56 sig_type=std_logic lab=vss}
N -200 510 130 510 {}
C {lab_pin.sym} 130 550 0 0 {name=l57 sig_type=std_logic lab=l2}
C {lab_pin.sym} 130 570 0 0 {name=l58 sig_type=std_logic lab=l2b}
N 270 510 350 510 {}
C {lab_pin.sym} 350 510 0 1 {name=l59 sig_type=std_logic lab=e1track}
C {lab_pin.sym} 200 640 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 780 0 1 {name=l61 sig_type=std_logic lab=vss}
N -200 680 130 680 {}
C {lab_pin.sym} 130 720 0 0 {name=l62 sig_type=std_logic lab=l2}
C {lab_pin.sym} 130 740 0 0 {name=l63 sig_type=std_logic lab=l2b}
N 270 680 350 680 {}
C {lab_pin.sym} 350 680 0 1 {name=l64 sig_type=std_logic lab=e1sum}
C {lab_pin.sym} 200 810 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 950 0 1 {name=l66 sig_type=std_logic lab=vss}
N -200 850 130 850 {}
C {lab_pin.sym} 130 890 0 0 {name=l67 sig_type=std_logic lab=l2}
C {lab_pin.sym} 130 910 0 0 {name=l68 sig_type=std_logic lab=l2b}
N 270 850 350 850 {}
C {lab_pin.sym} 350 850 0 1 {name=l69 sig_type=std_logic lab=e1flip}
C {lab_pin.sym} 200 980 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1120 0 1 {name=l71 sig_type=std_logic lab=vss}
N -200 1020 130 1020 {}
C {lab_pin.sym} 130 1060 0 0 {name=l72 sig_type=std_logic lab=l2}
C {lab_pin.sym} 130 1080 0 0 {name=l73 sig_type=std_logic lab=l2b}
N 270 1020 350 1020 {}
C {lab_pin.sym} 350 1020 0 1 {name=l74 sig_type=std_logic lab=e1hold}
T {phi2 enable latches, open while phi1 is high} -200 1170 0 0 0.4 0.4 {}
C {lab_pin.sym} 200 1210 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1350 0 1 {name=l76 sig_type=std_logic lab=vss}
N -200 1250 130 1250 {}
C {lab_pin.sym} 130 1290 0 0 {name=l77 sig_type=std_logic lab=l1}
C {lab_pin.sym} 130 1310 0 0 {name=l78 sig_type=std_logic lab=l1b}
N 270 1250 350 1250 {}
C {lab_pin.sym} 350 1250 0 1 {name=l79 sig_type=std_logic lab=e2rsta}
C {lab_pin.sym} 200 1380 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1520 0 1 {name=l81 sig_type=std_logic lab=vss}
N -200 1420 130 1420 {}
C {lab_pin.sym} 130 1460 0 0 {name=l82 sig_type=std_logic lab=l1}
C {lab_pin.sym} 130 1480 0 0 {name=l83 sig_type=std_logic lab=l1b}
N 270 1420 350 1420 {}
C {lab_pin.sym} 350 1420 0 1 {name=l84 sig_type=std_logic lab=e2rstb}
C {lab_pin.sym} 200 1550 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1690 0 1 {name=l86 sig_type=std_logic lab=vss}
N -200 1590 130 1590 {}
C {lab_pin.sym} 130 1630 0 0 {name=l87 sig_type=std_logic lab=l1}
C {lab_pin.sym} 130 1650 0 0 {name=l88 sig_type=std_logic lab=l1b}
N 270 1590 350 1590 {}
C {lab_pin.sym} 350 1590 0 1 {name=l89 sig_type=std_logic lab=e2track}
C {lab_pin.sym} 200 1720 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1860 0 1 {name=l91 sig_type=std_logic lab=vss}
N -200 1760 130 1760 {}
C {lab_pin.sym} 130 1800 0 0 {name=l92 sig_type=std_logic lab=l1}
C {lab_pin.sym} 130 1820 0 0 {name=l93 sig_type=std_logic lab=l1b}
N 270 1760 350 1760 {}
C {lab_pin.sym} 350 1760 0 1 {name=l94 sig_type=std_logic lab=e2sum}
C {lab_pin.sym} 200 1890 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 2030 0 1 {name=l96 sig_type=std_logic lab=vss}
N -200 1930 130 1930 {}
C {lab_pin.sym} 130 1970 0 0 {name=l97 sig_type=std_logic lab=l1}
C {lab_pin.sym} 130 1990 0 0 {name=l98 sig_type=std_logic lab=l1b}
N 270 1930 350 1930 {}
C {lab_pin.sym} 350 1930 0 1 {name=l99 sig_type=std_logic lab=e2orst}
C {lab_pin.sym} 200 2060 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 2200 0 1 {name=l101 sig_type=std_logic lab=vss}
N -200 2100 130 2100 {}
C {lab_pin.sym} 130 2140 0 0 {name=l102 sig_type=std_logic lab=l1}
C {lab_pin.sym} 130 2160 0 0 {name=l103 sig_type=std_logic lab=l1b}
N 270 2100 350 2100 {}
C {lab_pin.sym} 350 2100 0 1 {name=l104 sig_type=std_logic lab=e2flip}
C {lab_pin.sym} 200 2230 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 2370 0 1 {name=l106 sig_type=std_logic lab=vss}
N -200 2270 130 2270 {}
C {lab_pin.sym} 130 2310 0 0 {name=l107 sig_type=std_logic lab=l1}
C {lab_pin.sym} 130 2330 0 0 {name=l108 sig_type=std_logic lab=l1b}
N 270 2270 350 2270 {}
C {lab_pin.sym} 350 2270 0 1 {name=l109 sig_type=std_logic lab=e2cso}
C {lab_pin.sym} 200 2400 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 2540 0 1 {name=l111 sig_type=std_logic lab=vss}
N -200 2440 130 2440 {}
C {lab_pin.sym} 130 2480 0 0 {name=l112 sig_type=std_logic lab=l1}
C {lab_pin.sym} 130 2500 0 0 {name=l113 sig_type=std_logic lab=l1b}
N 270 2440 350 2440 {}
C {lab_pin.sym} 350 2440 0 1 {name=l114 sig_type=std_logic lab=e2amp}
C {lab_pin.sym} 200 2570 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 2710 0 1 {name=l116 sig_type=std_logic lab=vss}
N -200 2610 130 2610 {}
C {lab_pin.sym} 130 2650 0 0 {name=l117 sig_type=std_logic lab=l1}
C {lab_pin.sym} 130 2670 0 0 {name=l118 sig_type=std_logic lab=l1b}
N 270 2610 350 2610 {}
C {lab_pin.sym} 350 2610 0 1 {name=l119 sig_type=std_logic lab=e2cmp}
C {lab_pin.sym} 200 2740 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 2880 0 1 {name=l121 sig_type=std_logic lab=vss}
N -200 2780 130 2780 {}
C {lab_pin.sym} 130 2820 0 0 {name=l122 sig_type=std_logic lab=l1}
C {lab_pin.sym} 130 2840 0 0 {name=l123 sig_type=std_logic lab=l1b}
N 270 2780 350 2780 {}
C {lab_pin.sym} 350 2780 0 1 {name=l124 sig_type=std_logic lab=e2forcep}
C {lab_pin.sym} 200 2910 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 3050 0 1 {name=l126 sig_type=std_logic lab=vss}
N -200 2950 130 2950 {}
C {lab_pin.sym} 130 2990 0 0 {name=l127 sig_type=std_logic lab=l1}
C {lab_pin.sym} 130 3010 0 0 {name=l128 sig_type=std_logic lab=l1b}
N 270 2950 350 2950 {}
C {lab_pin.sym} 350 2950 0 1 {name=l129 sig_type=std_logic lab=e2forcen}
T {decision latches, open while phi1 is high} -200 3100 0 0 0.4 0.4 {}
T {plus: hi and not lo, minus: lo and not hi} -200 3130 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 3170 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 3250 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 3370 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 3450 0 1 {name=l133 sig_type=std_logic lab=vss}
N -200 3210 -100 3210 {}
N -200 3410 -100 3410 {}
C {lab_pin.sym} 80 3180 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 3260 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 3380 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 3460 0 1 {name=l137 sig_type=std_logic lab=vss}
N -20 3210 10 3210 {}
N 10 3210 40 3210 {}
C {lab_wire.sym} 10 3210 0 0 {name=l138 sig_type=std_logic lab=hib}
N -20 3410 10 3410 {}
N 10 3410 40 3410 {}
C {lab_wire.sym} 10 3410 0 0 {name=l139 sig_type=std_logic lab=lob}
C {lab_pin.sym} 40 3230 0 0 {name=l140 sig_type=std_logic lab=lo}
C {lab_pin.sym} 40 3430 0 0 {name=l141 sig_type=std_logic lab=hi}
C {lab_pin.sym} 300 3180 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 3320 0 1 {name=l143 sig_type=std_logic lab=vss}
N 140 3220 190 3220 {}
N 190 3220 230 3220 {}
C {lab_wire.sym} 190 3220 0 0 {name=l144 sig_type=std_logic lab=dp}
C {lab_pin.sym} 230 3260 0 0 {name=l145 sig_type=std_logic lab=l1}
C {lab_pin.sym} 230 3280 0 0 {name=l146 sig_type=std_logic lab=l1b}
N 370 3220 450 3220 {}
C {lab_pin.sym} 450 3220 0 1 {name=l147 sig_type=std_logic lab=dpl}
C {lab_pin.sym} 300 3380 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 3520 0 1 {name=l149 sig_type=std_logic lab=vss}
N 140 3420 190 3420 {}
N 190 3420 230 3420 {}
C {lab_wire.sym} 190 3420 0 0 {name=l150 sig_type=std_logic lab=dn}
C {lab_pin.sym} 230 3460 0 0 {name=l151 sig_type=std_logic lab=l1}
C {lab_pin.sym} 230 3480 0 0 {name=l152 sig_type=std_logic lab=l1b}
N 370 3420 450 3420 {}
C {lab_pin.sym} 450 3420 0 1 {name=l153 sig_type=std_logic lab=dnl}
T {DAC select: the forced value or the latched decision, zero when neither} -200 3580 0 0 0.4 0.4 {}
C {lab_pin.sym} 0 3650 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 3730 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 3680 0 0 {name=l156 sig_type=std_logic lab=e2cmp}
C {lab_pin.sym} -40 3700 0 0 {name=l157 sig_type=std_logic lab=dpl}
C {lab_pin.sym} 0 3760 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 3840 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 3800 0 0 {name=l160 sig_type=std_logic lab=e2forcep}
N 40 3800 80 3800 {}
C {lab_pin.sym} 80 3800 0 1 {name=l161 sig_type=std_logic lab=fpb}
C {lab_pin.sym} 200 3660 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 3740 0 1 {name=l163 sig_type=std_logic lab=vss}
N 60 3690 110 3690 {}
N 110 3690 160 3690 {}
C {lab_wire.sym} 110 3690 0 0 {name=l164 sig_type=std_logic lab=spa}
C {lab_pin.sym} 160 3710 0 0 {name=l165 sig_type=std_logic lab=fpb}
N 260 3700 300 3700 {}
C {lab_pin.sym} 300 3700 0 1 {name=l166 sig_type=std_logic lab=sp}
C {lab_pin.sym} 0 3910 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 3990 0 1 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 3940 0 0 {name=l169 sig_type=std_logic lab=e2cmp}
C {lab_pin.sym} -40 3960 0 0 {name=l170 sig_type=std_logic lab=dnl}
C {lab_pin.sym} 0 4020 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 4100 0 1 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 4060 0 0 {name=l173 sig_type=std_logic lab=e2forcen}
N 40 4060 80 4060 {}
C {lab_pin.sym} 80 4060 0 1 {name=l174 sig_type=std_logic lab=fnb}
C {lab_pin.sym} 200 3920 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 4000 0 1 {name=l176 sig_type=std_logic lab=vss}
N 60 3950 110 3950 {}
N 110 3950 160 3950 {}
C {lab_wire.sym} 110 3950 0 0 {name=l177 sig_type=std_logic lab=sna}
C {lab_pin.sym} 160 3970 0 0 {name=l178 sig_type=std_logic lab=fnb}
N 260 3960 300 3960 {}
C {lab_pin.sym} 300 3960 0 1 {name=l179 sig_type=std_logic lab=sn}
C {lab_pin.sym} 0 4170 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 4250 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 4210 0 0 {name=l182 sig_type=std_logic lab=sp}
N 40 4210 80 4210 {}
C {lab_pin.sym} 80 4210 0 1 {name=l183 sig_type=std_logic lab=spb}
C {lab_pin.sym} 200 4180 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 4260 0 1 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 4210 0 0 {name=l186 sig_type=std_logic lab=sp}
C {lab_pin.sym} 160 4230 0 0 {name=l187 sig_type=std_logic lab=sn}
N 260 4220 300 4220 {}
C {lab_pin.sym} 300 4220 0 1 {name=l188 sig_type=std_logic lab=sz}
T {switch drives} 780 70 0 0 0.4 0.4 {}
C {lab_pin.sym} 900 120 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 280 0 1 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 160 0 0 {name=l191 sig_type=std_logic lab=e1rsta}
C {lab_pin.sym} 820 180 0 0 {name=l192 sig_type=std_logic lab=e2rsta}
C {lab_pin.sym} 820 220 0 0 {name=l193 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 820 240 0 0 {name=l194 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 1160 140 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 260 0 1 {name=l196 sig_type=std_logic lab=vss}
N 980 200 1070 200 {}
N 1070 200 1080 200 {}
C {lab_wire.sym} 1070 200 0 0 {name=l197 sig_type=std_logic lab=rsta_g}
N 1240 180 2040 180 {}
N 1240 220 2040 220 {}
T {late phases: rsta opens 4 ns later, so RST-a ends within the 8 ns gap
about 1 ns edge into 50 fF, out_b about 230 fF} 820 294 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 360 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 520 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l200 sig_type=std_logic lab=e1rstb}
C {lab_pin.sym} 820 420 0 0 {name=l201 sig_type=std_logic lab=e2rstb}
C {lab_pin.sym} 820 460 0 0 {name=l202 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 820 480 0 0 {name=l203 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 1160 380 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 500 0 1 {name=l205 sig_type=std_logic lab=vss}
N 980 440 1070 440 {}
N 1070 440 1080 440 {}
C {lab_wire.sym} 1070 440 0 0 {name=l206 sig_type=std_logic lab=rstb_g}
N 1240 420 2040 420 {}
N 1240 460 2040 460 {}
T {early phases
about 1 ns edge into 50 fF, out_b about 260 fF} 820 534 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 600 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 760 0 1 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 640 0 0 {name=l209 sig_type=std_logic lab=e1sum}
C {lab_pin.sym} 820 660 0 0 {name=l210 sig_type=std_logic lab=e2sum}
C {lab_pin.sym} 820 700 0 0 {name=l211 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 820 720 0 0 {name=l212 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 1160 620 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 740 0 1 {name=l214 sig_type=std_logic lab=vss}
N 980 680 1070 680 {}
N 1070 680 1080 680 {}
C {lab_wire.sym} 1070 680 0 0 {name=l215 sig_type=std_logic lab=ctop_g}
N 1240 660 2040 660 {}
N 1240 700 2040 700 {}
T {early phases
long channel on the out NMOS and the out_b PMOS for a slow opening edge} 820 774 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 880 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 960 0 1 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 910 0 0 {name=l218 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 880 930 0 0 {name=l219 sig_type=std_logic lab=e1hold}
C {lab_pin.sym} 1160 860 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 980 0 1 {name=l221 sig_type=std_logic lab=vss}
N 980 920 1070 920 {}
N 1070 920 1080 920 {}
C {lab_wire.sym} 1070 920 0 0 {name=l222 sig_type=std_logic lab=chold_g}
N 1240 900 2040 900 {}
N 1240 940 2040 940 {}
T {early phase
about 1 ns edge into 50 fF, out_b about 70 fF} 820 1014 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1080 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1240 0 1 {name=l224 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1120 0 0 {name=l225 sig_type=std_logic lab=e1track}
C {lab_pin.sym} 820 1140 0 0 {name=l226 sig_type=std_logic lab=e2track}
C {lab_pin.sym} 820 1180 0 0 {name=l227 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 820 1200 0 0 {name=l228 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 1160 1100 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1220 0 1 {name=l230 sig_type=std_logic lab=vss}
N 980 1160 1070 1160 {}
N 1070 1160 1080 1160 {}
C {lab_wire.sym} 1070 1160 0 0 {name=l231 sig_type=std_logic lab=trk_g}
N 1240 1140 2040 1140 {}
N 1240 1180 2040 1180 {}
T {late phases
about 1 ns edge into 150 fF, out_b about 260 fF} 820 1254 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1320 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1480 0 1 {name=l233 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1360 0 0 {name=l234 sig_type=std_logic lab=e1flip}
C {lab_pin.sym} 820 1380 0 0 {name=l235 sig_type=std_logic lab=e2flip}
C {lab_pin.sym} 820 1420 0 0 {name=l236 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 820 1440 0 0 {name=l237 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 1160 1340 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1460 0 1 {name=l239 sig_type=std_logic lab=vss}
N 980 1400 1070 1400 {}
N 1070 1400 1080 1400 {}
C {lab_wire.sym} 1070 1400 0 0 {name=l240 sig_type=std_logic lab=flip_g}
N 1240 1380 2040 1380 {}
N 1240 1420 2040 1420 {}
T {late phases
about 1 ns edge into 150 fF, out_b about 130 fF} 820 1494 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1560 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1720 0 1 {name=l242 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1600 0 0 {name=l243 sig_type=std_logic lab=e1flip}
C {lab_pin.sym} 820 1620 0 0 {name=l244 sig_type=std_logic lab=e2cso}
C {lab_pin.sym} 820 1660 0 0 {name=l245 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 820 1680 0 0 {name=l246 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 1160 1580 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1700 0 1 {name=l248 sig_type=std_logic lab=vss}
N 980 1640 1070 1640 {}
N 1070 1640 1080 1640 {}
C {lab_wire.sym} 1070 1640 0 0 {name=l249 sig_type=std_logic lab=cso_g}
N 1240 1620 2040 1620 {}
N 1240 1660 2040 1660 {}
T {late phases
about 1 ns edge into 150 fF, out_b about 130 fF} 820 1734 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1830 0 1 {name=l250 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1930 0 1 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1860 0 0 {name=l252 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 880 1880 0 0 {name=l253 sig_type=std_logic lab=e2amp}
C {lab_pin.sym} 880 1900 0 0 {name=l254 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1160 1820 0 1 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1940 0 1 {name=l256 sig_type=std_logic lab=vss}
N 980 1880 1070 1880 {}
N 1070 1880 1080 1880 {}
C {lab_wire.sym} 1070 1880 0 0 {name=l257 sig_type=std_logic lab=dacp_g}
N 1240 1860 2040 1860 {}
N 1240 1900 2040 1900 {}
T {late phase
about 1 ns edge into 150 fF, out_b about 130 fF} 820 1974 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2070 0 1 {name=l258 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 2170 0 1 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 2100 0 0 {name=l260 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 880 2120 0 0 {name=l261 sig_type=std_logic lab=e2amp}
C {lab_pin.sym} 880 2140 0 0 {name=l262 sig_type=std_logic lab=sz}
C {lab_pin.sym} 1160 2060 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 2180 0 1 {name=l264 sig_type=std_logic lab=vss}
N 980 2120 1070 2120 {}
N 1070 2120 1080 2120 {}
C {lab_wire.sym} 1070 2120 0 0 {name=l265 sig_type=std_logic lab=dacz_g}
N 1240 2100 2040 2100 {}
N 1240 2140 2040 2140 {}
T {late phase
about 1 ns edge into 150 fF, out_b about 130 fF} 820 2214 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2300 0 1 {name=l266 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 2420 0 1 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 2330 0 0 {name=l268 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 880 2350 0 0 {name=l269 sig_type=std_logic lab=e2amp}
C {lab_pin.sym} 880 2370 0 0 {name=l270 sig_type=std_logic lab=sn}
C {lab_pin.sym} 880 2390 0 0 {name=l271 sig_type=std_logic lab=spb}
C {lab_pin.sym} 1160 2300 0 1 {name=l272 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 2420 0 1 {name=l273 sig_type=std_logic lab=vss}
N 990 2360 1070 2360 {}
N 1070 2360 1080 2360 {}
C {lab_wire.sym} 1070 2360 0 0 {name=l274 sig_type=std_logic lab=dacn_g}
N 1240 2340 2040 2340 {}
N 1240 2380 2040 2380 {}
T {late phase
about 1 ns edge into 150 fF, out_b about 130 fF} 820 2454 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 2520 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 2680 0 1 {name=l276 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2560 0 0 {name=l277 sig_type=std_logic lab=e1hold}
C {lab_pin.sym} 820 2580 0 0 {name=l278 sig_type=std_logic lab=e2amp}
C {lab_pin.sym} 820 2620 0 0 {name=l279 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 820 2640 0 0 {name=l280 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 1160 2540 0 1 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 2660 0 1 {name=l282 sig_type=std_logic lab=vss}
N 980 2600 1070 2600 {}
N 1070 2600 1080 2600 {}
C {lab_wire.sym} 1070 2600 0 0 {name=l283 sig_type=std_logic lab=ostep_g}
N 1240 2580 2040 2580 {}
N 1240 2620 2040 2620 {}
T {late phases
about 1 ns edge into 150 fF, out_b about 80 fF} 820 2694 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 2760 0 1 {name=l284 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 2920 0 1 {name=l285 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2800 0 0 {name=l286 sig_type=std_logic lab=e1sum}
C {lab_pin.sym} 820 2820 0 0 {name=l287 sig_type=std_logic lab=e2orst}
C {lab_pin.sym} 820 2860 0 0 {name=l288 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 820 2880 0 0 {name=l289 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 1160 2780 0 1 {name=l290 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 2900 0 1 {name=l291 sig_type=std_logic lab=vss}
N 980 2840 1070 2840 {}
N 1070 2840 1080 2840 {}
C {lab_wire.sym} 1070 2840 0 0 {name=l292 sig_type=std_logic lab=orst_g}
N 1240 2820 2040 2820 {}
N 1240 2860 2040 2860 {}
T {late phases
about 1 ns edge into 150 fF, out_b about 80 fF} 820 2934 0 0 0.2 0.2 {}
T {comparator strobe} 600 3010 0 0 0.4 0.4 {}
C {lab_pin.sym} 700 3080 0 1 {name=l293 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 3160 0 1 {name=l294 sig_type=std_logic lab=vss}
T {low in a strobed phi2} 640 3174 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 3110 0 0 {name=l295 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 660 3130 0 0 {name=l296 sig_type=std_logic lab=e2flip}
C {lab_pin.sym} 860 3340 0 1 {name=l297 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 3420 0 1 {name=l298 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 3070 0 1 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 3170 0 1 {name=l300 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 3270 0 1 {name=l301 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 3040 0 1 {name=l302 sig_type=std_logic lab=vdd}
N 1020 3100 1020 3120 {}
N 1020 3120 1020 3140 {}
N 1020 3200 1020 3240 {}
C {lab_wire.sym} 1020 3240 0 0 {name=l303 sig_type=std_logic lab=sds0}
C {lab_pin.sym} 1020 3300 0 1 {name=l304 sig_type=std_logic lab=vss}
N 980 3070 980 3120 {}
N 980 3120 980 3170 {}
N 980 3170 980 3270 {}
N 760 3120 780 3120 {}
N 780 3120 980 3120 {}
C {lab_wire.sym} 780 3120 0 0 {name=l305 sig_type=std_logic lab=stb}
N 780 3120 780 3380 {}
N 780 3380 820 3380 {}
T {fast reset of the delay} 1110 3062 0 0 0.2 0.2 {}
T {long stack: about 40 ns strobe} 1110 3212 0 0 0.2 0.2 {}
N 1020 3120 1220 3120 {}
C {lab_pin.sym} 1280 3220 0 1 {name=l306 sig_type=std_logic lab=vss}
N 1220 3120 1220 3220 {}
N 1220 3220 1240 3220 {}
C {lab_pin.sym} 1280 3190 0 1 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 3250 0 1 {name=l308 sig_type=std_logic lab=vss}
T {gate capacitance of the delay} 1220 3280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 3080 0 1 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 3160 0 1 {name=l310 sig_type=std_logic lab=vss}
T {threshold of the delay} 1380 3040 0 0 0.2 0.2 {}
N 1220 3120 1300 3120 {}
N 1300 3120 1380 3120 {}
C {lab_wire.sym} 1300 3120 0 0 {name=l311 sig_type=std_logic lab=sdl}
C {lab_pin.sym} 1600 3090 0 1 {name=l312 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 3170 0 1 {name=l313 sig_type=std_logic lab=vss}
N 1460 3120 1500 3120 {}
N 1500 3120 1500 3140 {}
N 1500 3140 1560 3140 {}
C {lab_wire.sym} 1500 3120 0 0 {name=l314 sig_type=std_logic lab=sdlb}
N 900 3380 940 3380 {}
C {lab_pin.sym} 940 3380 0 1 {name=l315 sig_type=std_logic lab=st}
C {lab_pin.sym} 1560 3120 0 0 {name=l316 sig_type=std_logic lab=st}
C {lab_pin.sym} 1780 3090 0 1 {name=l317 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 3170 0 1 {name=l318 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 3080 0 1 {name=l319 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 3180 0 1 {name=l320 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 3050 0 1 {name=l321 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 3210 0 1 {name=l322 sig_type=std_logic lab=vss}
N 1920 3080 1920 3130 {}
N 1920 3130 1920 3180 {}
N 1960 3110 1960 3130 {}
N 1960 3130 1960 3150 {}
T {comparator clocks} 2050 3010 0 0 0.2 0.2 {}
N 1660 3130 1700 3130 {}
N 1700 3130 1740 3130 {}
C {lab_wire.sym} 1700 3130 0 0 {name=l323 sig_type=std_logic lab=stn}
N 1820 3130 1870 3130 {}
N 1870 3130 1920 3130 {}
C {lab_wire.sym} 1870 3130 0 0 {name=l324 sig_type=std_logic lab=sto1}
N 1960 3130 2040 3130 {}
