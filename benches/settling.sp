* Residue settling

.include design/top/adc_core.sp
.include benches/fixture/macro_supply.sp
.include benches/fixture/macro_bench.sp

* One frame from 0.333 us with D1 forced to +1. A1 and H1 are each held 500 ns
* longer than a half phase, so one frame gives both the output 150 ns into
* the phase and its settled value. The enables come from sources because the
* co-simulated sequencer triples the time points at every clock edge.
.include benches/fixture/settling_enables.sp

* Enable latches in RST-a at the operating point
.include benches/fixture/core_start.sp

* Input of +0.21 V, the largest amplify step (0.59 V) with D1 = +1
vinp_source vinp_source 0 {0.85 + 0.105}
vinn_source vinn_source 0 {0.85 - 0.105}
rvinp vinp_source vinp 50
rvinn vinn_source vinn 50

* Mid trim codes
vhigh high 0 {vdd}
vlow low 0 0
xcore vdd vss vinp vinn vrefp vrefn vcm ibias clk
+ high low low low low high low low low
+ en1_rsta en1_rstb en1_track en1_sum en1_flip en1_hold
+ en2_rsta en2_rstb en2_track en2_sum en2_orst en2_flip en2_cso en2_amp en2_cmp en2_forcep en2_forcen
+ hi lo adc_core

* The sequencer's input pins as the decisions' load
chi hi vss 5f
clo lo vss 5f

.save v(xcore.outp) v(xcore.outn) v(vcm) v(vrefp) v(vrefn)

.control
tran 1n 2.84u 0 5n
set wr_singlescale
set wr_vecnames
linearize
wrdata settling.txt v(xcore.outp) v(xcore.outn) v(vcm) v(vrefp) v(vrefn)
.endc
.end
