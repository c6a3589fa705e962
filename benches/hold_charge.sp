* Charge across Cf at the amplify-to-hold edges

.include design/top/cyclic_adc.sp
.include benches/fixture/macro_supply.sp
.include benches/fixture/macro_bench.sp
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer"]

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

* Reset released between clock edges, so frame 0 starts at 666.7 ns
vreset reset_source 0 PWL(0 0 0.55u 0 0.551u {vdd})
rreset reset_source rst_n 100

* Mid trim codes: gtrim 16, otrim 8; normal conversions
vhigh high 0 {vdd}
vlow low 0 0

xadc vdd vss vinp vinn vrefp vrefn vcm ibias clk rst_n
+ high low low low low high low low low
+ low low low low
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid
+ x14 x13 x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0
+ cyclic_adc

.save v(clk) v(xadc.xcore.xamp.sump) v(xadc.xcore.xamp.sumn) v(xadc.xcore.outp) v(xadc.xcore.outn)
+ v(xadc.hi) v(xadc.lo) v(xadc.xcore.strobe) v(xadc.xcore.ctop) v(xadc.xcore.ctop_b)
+ v(xadc.xcore.dacp) v(xadc.xcore.dacz) v(xadc.xcore.dacn)

.control
set num_threads=1
tran 1n 4.9u 0 5n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata hold_charge.txt v(clk) v(xadc.xcore.xamp.sump) v(xadc.xcore.xamp.sumn) v(xadc.xcore.outp)
+ v(xadc.xcore.outn) v(xadc.hi) v(xadc.lo) v(xadc.xcore.strobe) v(xadc.xcore.ctop) v(xadc.xcore.ctop_b)
+ v(xadc.xcore.dacp) v(xadc.xcore.dacz) v(xadc.xcore.dacn)
.endc
.end
