* Charge across Cf at the amplify-to-hold edges

.include design/top/adc_core.sp
.include benches/fixture/macro_supply.sp
.include benches/fixture/macro_bench.sp

* 3 MHz clock with 1 ns edges through the driver's resistance
vclock clock_source 0 PULSE(0 {vdd} 0 1n 1n 165.667n 333.333n)
rclock clock_source clk 100

* Input at the centre of code 261, whose D7 to D10 alternate between the
* DAC levels and whose D2 to D5 are zero
.param vin=-391.40625m
vinp_source vinp_source 0 {0.85 + vin/2}
vinn_source vinn_source 0 {0.85 - vin/2}
rvinp vinp_source vinp 50
rvinn vinn_source vinn 50

* The sequencer's enables of one frame from 0.333 us, from sources. The core alone
* runs about three times faster than the macro, whose co-simulated sequencer
* triples the time points at every clock edge.
.include benches/fixture/core_enables.sp

* Enable latches in RST-a at the operating point
.include benches/fixture/core_start.sp

* Mid trim codes: gtrim 16, otrim 8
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

.save v(clk) v(xcore.xamp.sump) v(xcore.xamp.sumn) v(xcore.outp) v(xcore.outn)
+ v(hi) v(lo) v(xcore.strobe) v(xcore.ctop) v(xcore.ctop_b)
+ v(xcore.dacp) v(xcore.dacz) v(xcore.dacn)

.control
set num_threads=1
tran 1n 4.59u 0 5n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata hold_charge.txt v(clk) v(xcore.xamp.sump) v(xcore.xamp.sumn) v(xcore.outp)
+ v(xcore.outn) v(hi) v(lo) v(xcore.strobe) v(xcore.ctop) v(xcore.ctop_b)
+ v(xcore.dacp) v(xcore.dacz) v(xcore.dacn)
.endc
.end
