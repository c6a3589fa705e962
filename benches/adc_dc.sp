* Converter on nine DC inputs

.include design/top/cyclic_adc.sp
.include benches/fixture/macro_supply.sp
.include benches/fixture/macro_bench.sp

* Enable latches in RST-a at the operating point
.include benches/fixture/macro_start.sp

.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer"]

* 3 MHz clock with 1 ns edges through the driver's resistance
vclock clock_source 0 PULSE(0 {vdd} 0 1n 1n 165.667n 333.333n)
rclock clock_source clk 100

* Inputs at code bin centres, one a frame after one start-up
* Frame n starts at the clock edge at 1 us + n 4 us, and input n + 1 is
* applied 50 ns before it.
.param lsb=1.5625m
.param c1=12 c2=128 c3=261 c4=384 c5=517 c6=643 c7=768 c8=903 c9=1010
.func vd(c) {(c - 512 + 0.5) * lsb}
vinp_source vinp_source 0 PWL(0 {0.85 + vd(c1)/2}
+ 4.95u {0.85 + vd(c1)/2} 4.951u {0.85 + vd(c2)/2} 8.95u {0.85 + vd(c2)/2} 8.951u {0.85 + vd(c3)/2}
+ 12.95u {0.85 + vd(c3)/2} 12.951u {0.85 + vd(c4)/2} 16.95u {0.85 + vd(c4)/2} 16.951u {0.85 + vd(c5)/2}
+ 20.95u {0.85 + vd(c5)/2} 20.951u {0.85 + vd(c6)/2} 24.95u {0.85 + vd(c6)/2} 24.951u {0.85 + vd(c7)/2}
+ 28.95u {0.85 + vd(c7)/2} 28.951u {0.85 + vd(c8)/2} 32.95u {0.85 + vd(c8)/2} 32.951u {0.85 + vd(c9)/2})
vinn_source vinn_source 0 PWL(0 {0.85 - vd(c1)/2}
+ 4.95u {0.85 - vd(c1)/2} 4.951u {0.85 - vd(c2)/2} 8.95u {0.85 - vd(c2)/2} 8.951u {0.85 - vd(c3)/2}
+ 12.95u {0.85 - vd(c3)/2} 12.951u {0.85 - vd(c4)/2} 16.95u {0.85 - vd(c4)/2} 16.951u {0.85 - vd(c5)/2}
+ 20.95u {0.85 - vd(c5)/2} 20.951u {0.85 - vd(c6)/2} 24.95u {0.85 - vd(c6)/2} 24.951u {0.85 - vd(c7)/2}
+ 28.95u {0.85 - vd(c7)/2} 28.951u {0.85 - vd(c8)/2} 32.95u {0.85 - vd(c8)/2} 32.951u {0.85 - vd(c9)/2})
rvinp vinp_source vinp 50
rvinn vinn_source vinn 50

* Reset released between clock edges, so frame 0 starts at 1 us
vreset reset_source 0 PWL(0 0 0.9u 0 0.901u {vdd})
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

.save v(vinp) v(vinn) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4)
+ v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)

.control
* Codes need no more than this tolerance, and it halves the run time
option reltol=1e-3
tran 1n 37.5u 0 5n
set wr_singlescale
set wr_vecnames
linearize
wrdata adc_dc.txt v(vinp) v(vinn) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
