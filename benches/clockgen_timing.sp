* Clockgen timing with the sequencer

.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer"]
.include design/top/sequencer_cosim.sp

* Supplies, clockgen on its own source for its current
vsup vdd 0 {vdd}
vclkgen vdd_cg 0 {vdd}

* Clock, 3 MHz with 2 ns edges through 1 kOhm
vclk clk_source 0 pulse(0 {vdd} 100n 2n 2n 164.667n 333.333n)
rclk clk_source clk 1k

* Reset released while the clock is low, so the first frame starts at 766.7 ns
vrst rst_source 0 pwl(0 0 700n 0 702n {vdd})
rrst rst_source rst_n 1k
vext ext 0 0

* Forced mode: D1 is -1 while the comparators say +1
vforce force_en 0 {vdd}
vfd1 force_d1 0 {vdd}
vfd0 force_d0 0 {vdd}

* Comparator outputs after each strobe: plus, minus, zero, repeating, so that
* D1 to D10 are +1 -1 0 +1 -1 0 +1 -1 0 +1
vhi hi_source 0 pulse(0 {vdd} 800n 2n 2n 331.333n 1000n)
vlo lo_source 0 pulse(0 {vdd} 1133.333n 2n 2n 331.333n 1000n)
rhi hi_source hi 2k
rlo lo_source lo 2k

xseq vdd 0 clk rst_n ext force_en force_d1 force_d0 hi lo
+ en1_rsta en1_rstb en1_track en1_sum en1_flip en1_hold
+ en2_rsta en2_rstb en2_track en2_sum en2_orst en2_flip en2_cso en2_amp en2_cmp
+ en2_forcep en2_forcen
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 valid
+ dout_ext0 dout_ext1 dout_ext2 dout_ext3 dout_ext4 dout_ext5 dout_ext6 dout_ext7
+ dout_ext8 dout_ext9 dout_ext10 dout_ext11 dout_ext12 dout_ext13 dout_ext14
+ sequencer_cosim

xdut vdd_cg 0 clk
+ en1_rsta en1_rstb en1_track en1_sum en1_flip en1_hold
+ en2_rsta en2_rstb en2_track en2_sum en2_orst en2_flip en2_cso en2_amp en2_cmp
+ en2_forcep en2_forcen hi lo
+ rsta rsta_b rstb rstb_b ctop ctop_b chold chold_b trk trk_b flip flip_b
+ cso cso_b dacp dacp_b dacz dacz_b dacn dacn_b ostep ostep_b orst orst_b strobe
+ clockgen

* Residue amplifier drives, transmission gates and wiring
crsta rsta 0 50f
crsta_b rsta_b 0 50f
crstb rstb 0 50f
crstb_b rstb_b 0 50f
cctop ctop 0 50f
cctop_b ctop_b 0 50f
cchold chold 0 50f
cchold_b chold_b 0 50f

* Sampler drives
ctrk trk 0 150f
ctrk_b trk_b 0 150f
cflip flip 0 150f
cflip_b flip_b 0 150f
ccso cso 0 150f
ccso_b cso_b 0 150f
cdacp dacp 0 150f
cdacp_b dacp_b 0 150f
cdacz dacz 0 150f
cdacz_b dacz_b 0 150f
cdacn dacn 0 150f
cdacn_b dacn_b 0 150f
costep ostep 0 150f
costep_b ostep_b 0 150f
corst orst 0 150f
corst_b orst_b 0 150f

* Two comparator clock inputs and wiring
cstrobe strobe 0 30f

.save clk rst_n hi lo rsta rstb ctop chold trk flip cso dacp dacz dacn ostep orst
+ rsta_b rstb_b ctop_b chold_b trk_b flip_b cso_b dacp_b dacz_b dacn_b ostep_b orst_b
+ strobe i(vclkgen)

.control
set num_threads=1
tran 1n 5.0u 0 5n

* Supply current of clockgen over one whole frame
let clockgen_supply_ua = -i(vclkgen) * 1e6
meas tran clockgen_current_ua avg clockgen_supply_ua from=766.7n to=4766.7n

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata clockgen_timing.txt v(clk) v(rst_n) v(hi) v(lo) v(rsta) v(rstb) v(ctop) v(chold) v(trk) v(flip)
+ v(cso) v(dacp) v(dacz) v(dacn) v(ostep) v(orst) v(rsta_b) v(rstb_b) v(ctop_b) v(chold_b)
+ v(trk_b) v(flip_b) v(cso_b) v(dacp_b) v(dacz_b) v(dacn_b) v(ostep_b) v(orst_b) v(strobe)
.endc
.end
