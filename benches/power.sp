* Supply power

.include design/top/cyclic_adc.sp
.include benches/fixture/macro_supply.sp
.include benches/fixture/macro_bench.sp

* Enable latches in RST-a at the operating point
.include benches/fixture/macro_start.sp

.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer"]

* 3 MHz clock with 1 ns edges through the driver's resistance
vclock clock_source 0 PULSE(0 {vdd} 0 1n 1n 165.667n 333.333n)
rclock clock_source clk 100

* A mid-range input, so every DAC level is used
vinp_source vinp_source 0 {0.85 + 0.1537}
vinn_source vinn_source 0 {0.85 - 0.1537}
rvinp vinp_source vinp 50
rvinn vinn_source vinn 50

vreset reset_source 0 PWL(0 0 0.9u 0 0.901u {vdd})
rreset reset_source rst_n 100

vhigh high 0 {vdd}
vlow low 0 0
xadc vdd vss vinp vinn vrefp vrefn vcm ibias clk rst_n
+ high low low low low high low low low
+ low low low low
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid
+ x14 x13 x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0
+ cyclic_adc

.save i(vsupply)
.csparam supply={vdd}

.control
* This figure needs no tighter tolerance, and it halves the run time
option reltol=1e-3
tran 1n 9u 0 5n

* Frame 1, the first whole frame after the start-up frame
meas tran supply_current avg i(vsupply) from=5u to=9u
let analog_mw = -supply_current * supply * 1000

* The sequencer runs in Icarus and draws nothing here, so its budget of
* 30 uA is added until its routed cells are simulated as transistors.
let logic_mw = 30e-6 * supply * 1000
let total_mw = analog_mw + logic_mw
echo "analog_mw = $&analog_mw"
echo "logic_budget_mw = $&logic_mw"
echo "total_mw = $&total_mw"
.endc
.end
