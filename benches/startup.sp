* Start-up from a supply ramp

.include design/top/cyclic_adc.sp
.include benches/fixture/macro_bench.sp
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer"]

* Supply ramp from zero in 1 us, through the package and board resistance
vsupply vdd_source 0 PWL(0 0 1u {vdd})
rsupply vdd_source vdd 0.5

* 3 MHz clock, running from time zero, its rising edges a quarter period
* after each multiple of 333.3 ns so that none meets the reset release
vclock clock_source 0 PULSE(0 {vdd} 83.333n 1n 1n 165.667n 333.333n)
rclock clock_source clk 100

* Mid-scale input
vinp_source vinp_source 0 {0.85 + 0.1537}
vinn_source vinn_source 0 {0.85 - 0.1537}
rvinp vinp_source vinp 50
rvinn vinn_source vinn 50

* Reset released at the end of the supply ramp, so frame 0 starts at 1.0833 us
vreset reset_source 0 PWL(0 0 1u 0 1.001u {vdd})
rreset reset_source rst_n 100

* Mid trim codes
xadc vdd vss vinp vinn vrefp vrefn vcm ibias clk rst_n
+ vdd vss vss vss vss vdd vss vss vss
+ vss vss vss vss
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid
+ x14 x13 x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0
+ cyclic_adc

.save v(xadc.xcore.outp) v(xadc.xcore.outn) v(vcm)

.control
* This figure needs no tighter tolerance, and it halves the run time
option reltol=1e-3
tran 1n 13.2u 0 5n uic
set wr_singlescale
set wr_vecnames
linearize
wrdata startup.txt v(xadc.xcore.outp) v(xadc.xcore.outn) v(vcm)
.endc
.end
