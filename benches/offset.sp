* First residue offset

.include design/top/cyclic_adc.sp
.include benches/fixture/macro_supply.sp
.include benches/fixture/macro_bench.sp
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer"]

* 3 MHz clock with 1 ns edges through the driver's resistance
vclock clock_source 0 PULSE(0 {vdd} 0 1n 1n 165.667n 333.333n)
rclock clock_source clk 100

* Zero input, normal conversion at mid trim codes
vinp_source vinp_source 0 0.85
vinn_source vinn_source 0 0.85
rvinp vinp_source vinp 50
rvinn vinn_source vinn 50

* Reset released at 0.9 us, so frame 0 starts at the clock edge at 1 us once the
* first stage's common-mode sense has settled from the operating point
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

.save v(xadc.xcore.outp) v(xadc.xcore.outn) v(xadc.xcore.xamp.sump) v(xadc.xcore.xamp.sumn) v(vcm)

.control
tran 1n 2.42u 0 5n

* RST-b ends at 1.8333 us, H0 at 2.1667 us and A1 at 2.3333 us
let stored = v(xadc.xcore.xamp.sump) - v(xadc.xcore.xamp.sumn)
let residue = v(xadc.xcore.outp) - v(xadc.xcore.outn)
meas tran ota_input find stored at=1.830u
meas tran held find residue at=2.163u
meas tran first find residue at=2.330u
let ota_mv = ota_input * 1000
let held_mv = held * 1000
let first_mv = first * 1000

* Output common mode against vcm at the end of RST-b and of A1
let common = (v(xadc.xcore.outp) + v(xadc.xcore.outn)) / 2 - v(vcm)
meas tran cm_rstb find common at=1.830u
meas tran cm_a1 find common at=2.330u
let cm_rstb_mv = cm_rstb * 1000
let cm_a1_mv = cm_a1 * 1000
let cm_error_mv = max(abs(cm_rstb_mv), abs(cm_a1_mv))
echo "ota_offset_mv = $&ota_mv"
echo "held_mv = $&held_mv"
echo "residue_mv = $&first_mv"
echo "cm_rstb_mv = $&cm_rstb_mv"
echo "cm_a1_mv = $&cm_a1_mv"
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
