* Cyclic ADC analog core

.subckt adc_core vdd vss vinp vinn vrefp vrefn vcm ibias clk
+ gtrim4 gtrim3 gtrim2 gtrim1 gtrim0 otrim3 otrim2 otrim1 otrim0
+ en1_rsta en1_rstb en1_track en1_sum en1_flip en1_hold
+ en2_rsta en2_rstb en2_track en2_sum en2_orst en2_flip en2_cso en2_amp
+ en2_cmp en2_forcep en2_forcen hi lo

* Bias distribution
xbias vdd vss ibias ib_amp vclamp bias

* Residue amplifier, its own outputs joined to the output net here
xamp vdd vss vcm ib_amp vclamp outp outn outp outn bsp bsn bfp bfn
+ gtp0 gtp1 gtp2 gtp3 gtp4 gtn0 gtn1 gtn2 gtn3 gtn4 otp0 otp1 otp2 otp3 otn0 otn1 otn2 otn3
+ rsta rsta_b rstb rstb_b ctop ctop_b chold chold_b residue_amp

* Bottom-plate switches and trim selectors
xsampler vdd vss vinp vinn vrefp vrefn vcm outp outn bsp bsn bfp bfn
+ gtp0 gtp1 gtp2 gtp3 gtp4 gtn0 gtn1 gtn2 gtn3 gtn4 otp0 otp1 otp2 otp3 otn0 otn1 otn2 otn3
+ gtrim0 gtrim1 gtrim2 gtrim3 gtrim4 otrim0 otrim1 otrim2 otrim3
+ trk trk_b flip flip_b cso cso_b dacp dacp_b dacz dacz_b dacn dacn_b ostep ostep_b orst orst_b
+ sampler

* Comparators at plus and minus Vref/4
xhigh vdd vss outp outn vrefp vrefn strobe hi hi_b comparator
xlow vdd vss outn outp vrefp vrefn strobe lo lo_b comparator

* Phases, enable latches and switch drivers
xclock vdd vss clk en1_rsta en1_rstb en1_track en1_sum en1_flip en1_hold
+ en2_rsta en2_rstb en2_track en2_sum en2_orst en2_flip en2_cso en2_amp
+ en2_cmp en2_forcep en2_forcen hi lo
+ rsta rsta_b rstb rstb_b ctop ctop_b chold chold_b trk trk_b flip flip_b cso cso_b
+ dacp dacp_b dacz dacz_b dacn dacn_b ostep ostep_b orst orst_b strobe clockgen

* Estimated wire loads between blocks
* Output net to the sampler and both comparators, about 150 um of metal 2
cwire_outp outp vss 15f
cwire_outn outn vss 15f
* Bottom-plate nets from the sampler to the capacitor arrays, about 50 um each
cwire_bsp bsp vss 5f
cwire_bsn bsn vss 5f
cwire_bfp bfp vss 5f
cwire_bfn bfn vss 5f
* Comparator decisions to the clock generator
cwire_hi hi vss 5f
cwire_lo lo vss 5f

.ends adc_core
