* Cyclic ADC macro

.include design/top/adc_core.sp
.include design/top/sequencer_cosim.sp

.subckt cyclic_adc vdd vss vinp vinn vrefp vrefn vcm ibias clk rst_n
+ gtrim4 gtrim3 gtrim2 gtrim1 gtrim0 otrim3 otrim2 otrim1 otrim0
+ ext force_en force_d1 force_d0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid
+ dout_ext14 dout_ext13 dout_ext12 dout_ext11 dout_ext10 dout_ext9 dout_ext8
+ dout_ext7 dout_ext6 dout_ext5 dout_ext4 dout_ext3 dout_ext2 dout_ext1 dout_ext0

* Analog core
xcore vdd vss vinp vinn vrefp vrefn vcm ibias clk
+ gtrim4 gtrim3 gtrim2 gtrim1 gtrim0 otrim3 otrim2 otrim1 otrim0
+ en1_rsta en1_rstb en1_track en1_sum en1_flip en1_hold
+ en2_rsta en2_rstb en2_track en2_sum en2_orst en2_flip en2_cso en2_amp
+ en2_cmp en2_forcep en2_forcen hi lo adc_core

* Sequencer through co-simulation
xsequencer vdd vss clk rst_n ext force_en force_d1 force_d0
+ hi lo en1_rsta en1_rstb en1_track en1_sum en1_flip en1_hold
+ en2_rsta en2_rstb en2_track en2_sum en2_orst en2_flip en2_cso en2_amp
+ en2_cmp en2_forcep en2_forcen dout0 dout1 dout2 dout3 dout4
+ dout5 dout6 dout7 dout8 dout9 valid dout_ext0 dout_ext1
+ dout_ext2 dout_ext3 dout_ext4 dout_ext5 dout_ext6 dout_ext7 dout_ext8 dout_ext9
+ dout_ext10 dout_ext11 dout_ext12 dout_ext13 dout_ext14 sequencer_cosim

.ends cyclic_adc
