* Clockgen timing with the sequencer

.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer"]
.include design/top/sequencer_cosim.sp

* Supplies, clockgen on its own source for its current
vsup vdd 0 {vdd}
vclkgen vdd_cg 0 {vdd}

* Clock, 3 MHz with 2 ns edges through 1 kOhm
vclk clk_source 0 pulse(0 {vdd} 100n 2n 2n 164.667n 333.333n)
rclk clk_source clk 1k

* Reset released while the clock is low, so the first frame starts at 433.3 ns
vrst rst_source 0 pwl(0 0 350n 0 352n {vdd})
rrst rst_source rst_n 1k
vext ext 0 0

* Forced mode: D1 is -1 while the comparators say +1
vforce force_en 0 {vdd}
vfd1 force_d1 0 {vdd}
vfd0 force_d0 0 {vdd}

* Comparator outputs that change in the middle of each amplify phase, as a
* late decision would, and hold D2 to D10 = +1 -1 0 +1 -1 0 +1 -1 0 at the
* end of each hold phase. The DAC drives must ignore every change until the
* next hold phase.
vhi hi_source 0 pwl(0 0 1680.0n 0 1682.0n {vdd} 2013.3n {vdd} 2015.3n 0 2346.7n 0 2348.7n {vdd}
+ 2473.3n {vdd} 2475.3n 0 2680.0n 0 2682.0n {vdd} 3013.3n {vdd} 3015.3n 0 3346.7n 0 3348.7n
+ {vdd} 3473.3n {vdd} 3475.3n 0 3680.0n 0 3682.0n {vdd} 4013.3n {vdd} 4015.3n 0 4346.7n 0
+ 4348.7n {vdd} 4473.3n {vdd} 4475.3n 0)
vlo lo_source 0 pwl(0 0 2013.3n 0 2015.3n {vdd} 2346.7n {vdd} 2348.7n 0 3013.3n 0 3015.3n {vdd}
+ 3346.7n {vdd} 3348.7n 0 4013.3n 0 4015.3n {vdd} 4346.7n {vdd} 4348.7n 0)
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

* Switch gates at about 9 fF/um2 with overlap, plus 10 fF of wiring. Every
* complement drives PMOS gates of 4.7 times the true drive's NMOS gate area.
* Residue amplifier drives
crsta rsta 0 30f
crsta_b rsta_b 0 100f
crstb rstb 0 32f
crstb_b rstb_b 0 110f
cctop ctop 0 21f
cctop_b ctop_b 0 60f
cchold chold 0 15f
cchold_b chold_b 0 35f

* Sampler drives
ctrk trk 0 32f
ctrk_b trk_b 0 110f
cflip flip 0 21f
cflip_b flip_b 0 60f
ccso cso 0 21f
ccso_b cso_b 0 60f
cdacp dacp 0 21f
cdacp_b dacp_b 0 60f
cdacz dacz 0 21f
cdacz_b dacz_b 0 60f
cdacn dacn 0 21f
cdacn_b dacn_b 0 60f
costep ostep 0 16f
costep_b ostep_b 0 38f
corst orst 0 16f
corst_b orst_b 0 38f

* Two comparator clock inputs and wiring
cstrobe strobe 0 30f

.save clk rst_n hi lo rsta rstb ctop chold trk flip cso dacp dacz dacn ostep orst
+ rsta_b rstb_b ctop_b chold_b trk_b flip_b cso_b dacp_b dacz_b dacn_b ostep_b orst_b
+ strobe i(vclkgen)

.control
set num_threads=1
* Edge instants need no tighter tolerance, and it shortens the run
option reltol=1e-3
tran 1n 4.6u 0 5n

* Supply current of clockgen over one whole frame
let clockgen_supply_ua = -i(vclkgen) * 1e6
meas tran clockgen_current_ua avg clockgen_supply_ua from=433.3n to=4433.3n

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata clockgen_timing.txt v(clk) v(rst_n) v(hi) v(lo) v(rsta) v(rstb) v(ctop) v(chold) v(trk) v(flip)
+ v(cso) v(dacp) v(dacz) v(dacn) v(ostep) v(orst) v(rsta_b) v(rstb_b) v(ctop_b) v(chold_b)
+ v(trk_b) v(flip_b) v(cso_b) v(dacp_b) v(dacz_b) v(dacn_b) v(ostep_b) v(orst_b) v(strobe)
.endc
.end
