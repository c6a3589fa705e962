* Sequencer co-simulation wrapper

.subckt sequencer_cosim vdd vss clk rst_n ext force_en force_d1 force_d0 hi
+ lo en1_rsta en1_rstb en1_track en1_sum en1_flip en1_hold en2_rsta en2_rstb
+ en2_track en2_sum en2_orst en2_flip en2_cso en2_amp en2_cmp en2_forcep en2_forcen
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8
+ dout9 valid dout_ext0 dout_ext1 dout_ext2 dout_ext3 dout_ext4 dout_ext5 dout_ext6
+ dout_ext7 dout_ext8 dout_ext9 dout_ext10 dout_ext11 dout_ext12 dout_ext13 dout_ext14

* Input thresholds at half the supply
aseq_in [lo hi force_d1 force_d0 force_en ext rst_n clk]
+ [d_lo d_hi d_force_d1 d_force_d0 d_force_en d_ext d_rst_n d_clk] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1e-10 fall_delay=1e-10

* Icarus image of rtl/sequencer.sv, module sequencer_cosim
* The deck defines sequencer_model, because only the deck sees $ROOT. Each
* vector lists its most significant bit first, inputs before outputs.
aseq [d_lo d_hi d_force_d1 d_force_d0 d_force_en d_ext d_rst_n d_clk]
+ [d_en16 d_en15 d_en14 d_en13 d_en12 d_en11 d_en10 d_en9 d_en8
+ d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0
+ d_code25 d_code24 d_code23 d_code22 d_code21 d_code20 d_code19 d_code18 d_code17
+ d_code16 d_code15 d_code14 d_code13 d_code12 d_code11 d_code10 d_code9 d_code8
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] sequencer_model

* Logic levels
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=2e-10 t_fall=2e-10
aseq_en [d_en0 d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_en8
+ d_en9 d_en10 d_en11 d_en12 d_en13 d_en14 d_en15 d_en16]
+ [b_en1_rsta b_en1_rstb b_en1_track b_en1_sum b_en1_flip b_en1_hold
+ b_en2_rsta b_en2_rstb b_en2_track b_en2_sum b_en2_orst b_en2_flip
+ b_en2_cso b_en2_amp b_en2_cmp b_en2_forcep b_en2_forcen] sequencer_out
aseq_code [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8
+ d_code9 d_code10 d_code11 d_code12 d_code13 d_code14 d_code15 d_code16 d_code17
+ d_code18 d_code19 d_code20 d_code21 d_code22 d_code23 d_code24 d_code25]
+ [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8
+ dout9 valid dout_ext0 dout_ext1 dout_ext2 dout_ext3 dout_ext4 dout_ext5 dout_ext6
+ dout_ext7 dout_ext8 dout_ext9 dout_ext10 dout_ext11 dout_ext12 dout_ext13 dout_ext14] sequencer_out

* Output buffers, two kit inverters an enable
xbuf_en1_rsta_0n m_en1_rsta b_en1_rsta vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en1_rsta_0p m_en1_rsta b_en1_rsta vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en1_rsta_1n en1_rsta m_en1_rsta vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en1_rsta_1p en1_rsta m_en1_rsta vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en1_rstb_0n m_en1_rstb b_en1_rstb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en1_rstb_0p m_en1_rstb b_en1_rstb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en1_rstb_1n en1_rstb m_en1_rstb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en1_rstb_1p en1_rstb m_en1_rstb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en1_track_0n m_en1_track b_en1_track vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en1_track_0p m_en1_track b_en1_track vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en1_track_1n en1_track m_en1_track vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en1_track_1p en1_track m_en1_track vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en1_sum_0n m_en1_sum b_en1_sum vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en1_sum_0p m_en1_sum b_en1_sum vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en1_sum_1n en1_sum m_en1_sum vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en1_sum_1p en1_sum m_en1_sum vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en1_flip_0n m_en1_flip b_en1_flip vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en1_flip_0p m_en1_flip b_en1_flip vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en1_flip_1n en1_flip m_en1_flip vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en1_flip_1p en1_flip m_en1_flip vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en1_hold_0n m_en1_hold b_en1_hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en1_hold_0p m_en1_hold b_en1_hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en1_hold_1n en1_hold m_en1_hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en1_hold_1p en1_hold m_en1_hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en2_rsta_0n m_en2_rsta b_en2_rsta vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en2_rsta_0p m_en2_rsta b_en2_rsta vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en2_rsta_1n en2_rsta m_en2_rsta vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en2_rsta_1p en2_rsta m_en2_rsta vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en2_rstb_0n m_en2_rstb b_en2_rstb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en2_rstb_0p m_en2_rstb b_en2_rstb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en2_rstb_1n en2_rstb m_en2_rstb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en2_rstb_1p en2_rstb m_en2_rstb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en2_track_0n m_en2_track b_en2_track vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en2_track_0p m_en2_track b_en2_track vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en2_track_1n en2_track m_en2_track vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en2_track_1p en2_track m_en2_track vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en2_sum_0n m_en2_sum b_en2_sum vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en2_sum_0p m_en2_sum b_en2_sum vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en2_sum_1n en2_sum m_en2_sum vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en2_sum_1p en2_sum m_en2_sum vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en2_orst_0n m_en2_orst b_en2_orst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en2_orst_0p m_en2_orst b_en2_orst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en2_orst_1n en2_orst m_en2_orst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en2_orst_1p en2_orst m_en2_orst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en2_flip_0n m_en2_flip b_en2_flip vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en2_flip_0p m_en2_flip b_en2_flip vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en2_flip_1n en2_flip m_en2_flip vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en2_flip_1p en2_flip m_en2_flip vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en2_cso_0n m_en2_cso b_en2_cso vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en2_cso_0p m_en2_cso b_en2_cso vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en2_cso_1n en2_cso m_en2_cso vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en2_cso_1p en2_cso m_en2_cso vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en2_amp_0n m_en2_amp b_en2_amp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en2_amp_0p m_en2_amp b_en2_amp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en2_amp_1n en2_amp m_en2_amp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en2_amp_1p en2_amp m_en2_amp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en2_cmp_0n m_en2_cmp b_en2_cmp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en2_cmp_0p m_en2_cmp b_en2_cmp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en2_cmp_1n en2_cmp m_en2_cmp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en2_cmp_1p en2_cmp m_en2_cmp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en2_forcep_0n m_en2_forcep b_en2_forcep vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en2_forcep_0p m_en2_forcep b_en2_forcep vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en2_forcep_1n en2_forcep m_en2_forcep vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en2_forcep_1p en2_forcep m_en2_forcep vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en2_forcen_0n m_en2_forcen b_en2_forcen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en2_forcen_0p m_en2_forcen b_en2_forcen vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_en2_forcen_1n en2_forcen m_en2_forcen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_en2_forcen_1p en2_forcen m_en2_forcen vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends sequencer_cosim
