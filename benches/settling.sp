* Residue settling

.include design/top/cyclic_adc.sp
.include benches/fixture/macro_supply.sp
.include benches/fixture/macro_bench.sp
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer"]

* Clock of three frames with the same input and forced D1
* Frame 0 (from 1 us) runs at speed. Frame 1 (from 3 us) holds A1 for 500 ns
* more and gives the settled first residue. Frame 2 (from 5.5 us) holds H1 for
* 500 ns more and gives the settled hold. A reset pulse after each H1 starts
* the next frame early. The co-simulator cannot be rerun after a reset of the
* simulator, so the three cases share one transient.
vclock clock_source 0 PWL(0 0 1n {vdd} 166.667n {vdd} 167.667n 0 333.333n 0 334.333n {vdd}
+ 500.000n {vdd} 501.000n 0 666.667n 0 667.667n {vdd} 833.333n {vdd} 834.333n 0
+ 1000.000n 0 1001.000n {vdd} 1166.667n {vdd} 1167.667n 0 1333.333n 0 1334.333n {vdd}
+ 1500.000n {vdd} 1501.000n 0 1666.667n 0 1667.667n {vdd} 1833.333n {vdd} 1834.333n 0
+ 2000.000n 0 2001.000n {vdd} 2166.667n {vdd} 2167.667n 0 2333.333n 0 2334.333n {vdd}
+ 2500.000n {vdd} 2501.000n 0 2666.667n 0 2667.667n {vdd} 2833.333n {vdd} 2834.333n 0
+ 3000.000n 0 3001.000n {vdd} 3166.667n {vdd} 3167.667n 0 3333.333n 0 3334.333n {vdd}
+ 3500.000n {vdd} 3501.000n 0 3666.667n 0 3667.667n {vdd} 3833.333n {vdd} 3834.333n 0
+ 4000.000n 0 4001.000n {vdd} 4166.667n {vdd} 4167.667n 0 4833.333n 0 4834.333n {vdd}
+ 5000.000n {vdd} 5001.000n 0 5166.667n 0 5167.667n {vdd} 5333.333n {vdd} 5334.333n 0
+ 5500.000n 0 5501.000n {vdd} 5666.667n {vdd} 5667.667n 0 5833.333n 0 5834.333n {vdd}
+ 6000.000n {vdd} 6001.000n 0 6166.667n 0 6167.667n {vdd} 6333.333n {vdd} 6334.333n 0
+ 6500.000n 0 6501.000n {vdd} 6666.667n {vdd} 6667.667n 0 6833.333n 0 6834.333n {vdd}
+ 7500.000n {vdd} 7501.000n 0)
rclock clock_source clk 100

* Input of +0.21 V with D1 forced to +1, the largest amplify step (0.59 V)
vinp_source vinp_source 0 {0.85 + 0.105}
vinn_source vinn_source 0 {0.85 - 0.105}
rvinp vinp_source vinp 50
rvinn vinn_source vinn 50

vreset reset_source 0 PWL(0 0 0.9u 0 0.901u {vdd} 2.55u {vdd} 2.551u 0 2.9u 0 2.901u {vdd}
+ 5.05u {vdd} 5.051u 0 5.3u 0 5.301u {vdd})
rreset reset_source rst_n 100

* Mid trim codes, forced mode with force_d 01
vhigh high 0 {vdd}
vlow low 0 0
xadc vdd vss vinp vinn vrefp vrefn vcm ibias clk rst_n
+ high low low low low high low low low
+ low high low high
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid
+ x14 x13 x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0
+ cyclic_adc

.save v(xadc.xcore.outp) v(xadc.xcore.outn) v(vcm) v(vrefp) v(vrefn)

.control
tran 1n 7.55u 0 5n
set wr_singlescale
set wr_vecnames
linearize
wrdata settling.txt v(xadc.xcore.outp) v(xadc.xcore.outn) v(vcm) v(vrefp) v(vrefn)
.endc
.end
