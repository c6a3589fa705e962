* settling: residue error 150 ns into A1 and H1, with R1 common-mode probes

.include design/top/cyclic_adc.sp
.include benches/fixture/macro_supply.sp
.include benches/fixture/macro_bench.sp
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer"]

* Clock of three frames with the same input and forced D1
* Frame 0 (from 1 us) runs at speed. Frame 1 (from 5 us) holds A1 for 500 ns
* more and gives the settled first residue. Frame 2 (from 9.5 us) holds H1 for
* 500 ns more and gives the settled hold. The co-simulator cannot be rerun
* after a reset, so the three cases share one transient.
vclock clock_source 0 PWL(0 0 1n {vdd} 166.667n {vdd} 167.667n 0 333.333n 0 334.333n {vdd}
+ 500.000n {vdd} 501.000n 0 666.667n 0 667.667n {vdd} 833.333n {vdd} 834.333n 0
+ 1000.000n 0 1001.000n {vdd} 1166.667n {vdd} 1167.667n 0 1333.333n 0 1334.333n {vdd}
+ 1500.000n {vdd} 1501.000n 0 1666.667n 0 1667.667n {vdd} 1833.333n {vdd} 1834.333n 0
+ 2000.000n 0 2001.000n {vdd} 2166.667n {vdd} 2167.667n 0 2333.333n 0 2334.333n {vdd}
+ 2500.000n {vdd} 2501.000n 0 2666.667n 0 2667.667n {vdd} 2833.333n {vdd} 2834.333n 0
+ 3000.000n 0 3001.000n {vdd} 3166.667n {vdd} 3167.667n 0 3333.333n 0 3334.333n {vdd}
+ 3500.000n {vdd} 3501.000n 0 3666.667n 0 3667.667n {vdd} 3833.333n {vdd} 3834.333n 0
+ 4000.000n 0 4001.000n {vdd} 4166.667n {vdd} 4167.667n 0 4333.333n 0 4334.333n {vdd}
+ 4500.000n {vdd} 4501.000n 0 4666.667n 0 4667.667n {vdd} 4833.333n {vdd} 4834.333n 0
+ 5000.000n 0 5001.000n {vdd} 5166.667n {vdd} 5167.667n 0 5333.333n 0 5334.333n {vdd}
+ 5500.000n {vdd} 5501.000n 0 5666.667n 0 5667.667n {vdd} 5833.333n {vdd} 5834.333n 0
+ 6000.000n 0 6001.000n {vdd} 6166.667n {vdd} 6167.667n 0 6833.333n 0 6834.333n {vdd}
+ 7000.000n {vdd} 7001.000n 0 7166.667n 0 7167.667n {vdd} 7333.333n {vdd} 7334.333n 0
+ 7500.000n 0 7501.000n {vdd} 7666.667n {vdd} 7667.667n 0 7833.333n 0 7834.333n {vdd}
+ 8000.000n {vdd} 8001.000n 0 8166.667n 0 8167.667n {vdd} 8333.333n {vdd} 8334.333n 0
+ 8500.000n 0 8501.000n {vdd} 8666.667n {vdd} 8667.667n 0 8833.333n 0 8834.333n {vdd}
+ 9000.000n {vdd} 9001.000n 0 9166.667n 0 9167.667n {vdd} 9333.333n {vdd} 9334.333n 0
+ 9500.000n 0 9501.000n {vdd} 9666.667n {vdd} 9667.667n 0 9833.333n 0 9834.333n {vdd}
+ 10000.000n {vdd} 10001.000n 0 10166.667n 0 10167.667n {vdd} 10333.333n {vdd} 10334.333n 0
+ 10500.000n 0 10501.000n {vdd} 10666.667n {vdd} 10667.667n 0 10833.333n 0 10834.333n {vdd}
+ 11500.000n {vdd} 11501.000n 0 11666.667n 0 11667.667n {vdd} 11833.333n {vdd} 11834.333n 0
+ 12000.000n 0 12001.000n {vdd} 12166.667n {vdd} 12167.667n 0)
rclock clock_source clk 100

* Input of +0.21 V with D1 forced to +1, the largest amplify step (0.59 V)
vinp_source vinp_source 0 {0.85 + 0.105}
vinn_source vinn_source 0 {0.85 - 0.105}
rvinp vinp_source vinp 50
rvinn vinn_source vinn 50

vreset reset_source 0 PWL(0 0 0.9u 0 0.901u {vdd})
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
tran 1n 12.217u 0 5n
set wr_singlescale
set wr_vecnames
linearize
wrdata settling.txt v(xadc.xcore.outp) v(xadc.xcore.outn) v(vcm) v(vrefp) v(vrefn)
.endc
.end
