* First residue offset

.include design/top/adc_core.sp
.include benches/fixture/macro_supply.sp
.include benches/fixture/macro_bench.sp

* 3 MHz clock with 1 ns edges through the driver's resistance
vclock clock_source 0 PULSE(0 {vdd} 0 1n 1n 165.667n 333.333n)
rclock clock_source clk 100

* Zero input at mid trim codes
vinp_source vinp_source 0 0.85
vinn_source vinn_source 0 0.85
rvinp vinp_source vinp 50
rvinn vinn_source vinn 50

* The sequencer's enables of one frame from sources, so frame 0 starts one
* period after the operating point. The core alone runs about three times
* faster than the macro, whose co-simulated sequencer triples the time points
* at every clock edge.
.include benches/fixture/core_enables.sp

* Enable latches in RST-a at the operating point
.include benches/fixture/core_start.sp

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

.save v(xcore.outp) v(xcore.outn) v(xcore.xamp.sump) v(xcore.xamp.sumn) v(vcm)

.control
tran 1n 1.75u 0 5n

* RST-b ends at 1.1667 us, H0 at 1.5 us and A1 at 1.6667 us
let stored = v(xcore.xamp.sump) - v(xcore.xamp.sumn)
let residue = v(xcore.outp) - v(xcore.outn)
meas tran ota_input find stored at=1.163u
meas tran held find residue at=1.497u
meas tran first find residue at=1.663u
let ota_mv = ota_input * 1000
let held_mv = held * 1000
let first_mv = first * 1000

* Output common mode against vcm at the end of RST-b and of A1
let common = (v(xcore.outp) + v(xcore.outn)) / 2 - v(vcm)
meas tran cm_rstb find common at=1.163u
meas tran cm_a1 find common at=1.663u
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
