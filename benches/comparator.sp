* Comparator thresholds and decision time

* Supplies, comparators on their own source for their current
vsup vdd 0 {vdd}
vcmp vdd_cmp 0 {vdd}

* References through their source resistance
vrefp_source refp_source 0 1.25
rrefp refp_source vrefp 100
crefp vrefp 0 2p
vrefn_source refn_source 0 0.45
rrefn refn_source vrefn 100
crefn vrefn 0 2p

* Residue output at cm + d/2 and cm - d/2. The d sources hold the tested
* value. The first sources add a step that holds only for the first strobe.
vcm cm 0 0.85
vdp dp cm dc 0
vfp outp_source dp pulse(0 0 200n 1n 1n 1 2)
vdn cm dn dc 0
vfn dn outn_source pulse(0 0 200n 1n 1n 1 2)
routp outp_source outp 1k
routn outn_source outn 1k
coutp outp 0 500f
coutn outn 0 500f

* Strobe, 3 MHz with 1 ns edges through 200 Ohm
vclk clk_source 0 pulse(0 {vdd} 20n 1n 1n 165.667n 333.333n)
rclk clk_source clk 200
cclk clk 0 5f

* The two comparators, with the ammeter vin on the hi comparator's inp
vin outp inp_hi dc 0 ac 0
xhi vdd_cmp 0 inp_hi outn vrefp vrefn clk hi hi_b comparator
xlo vdd_cmp 0 outn outp vrefp vrefn clk lo lo_b comparator

* One inverter on each output as the next stage
xloadhi vdd 0 hi hi_load load_inverter
xloadhib vdd 0 hi_b hi_b_load load_inverter
xloadlo vdd 0 lo lo_load load_inverter
xloadlob vdd 0 lo_b lo_b_load load_inverter

.subckt load_inverter vdd vss a y
xn y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.control
set num_threads=1

* Make every vector before the first analysis. Those live in the const plot
* and keep their values, while any made later vanish with their plot.
let half = 0
let low = 0
let high = 0
let step = 0
let d = 0
let threshold_hi = 0
let threshold_lo = 0
let decision_hi = 0
let decision_lo = 0
let hi_ok = 0
let lo_ok = 0
let current = 0
let cin = 0
let decisions = vector(3)
let overdrives = vector(3)
let overdrive = 0
let failed = 0
let index = 0

op
let half = v(vdd)/2
save v(hi) v(lo) v(clk) i(vcmp)

* Threshold of hi by binary search over d, first strobe at d - 0.1 V (hi = 0)
echo Searching the hi threshold
let low = 0.12
let high = 0.28
let step = 0
while step < 15
  let d = (low + high)/2
  alter vdp dc = $&d/2
  alter vdn dc = $&d/2
  alter @vfp[pulse] = [ -0.05 0 200n 1n 1n 1 2 ]
  alter @vfn[pulse] = [ -0.05 0 200n 1n 1n 1 2 ]
  tran 0.1n 400n 0 0.1n
  let qhi = v(hi)[length(v(hi)) - 1]
  if qhi > half
    let high = d
  else
    let low = d
  end
  let step = step + 1
end
let threshold_hi = (low + high)/2
echo hi threshold $&threshold_hi V

* Threshold of lo, first strobe at d + 0.1 V (lo = 0)
echo Searching the lo threshold
let low = -0.28
let high = -0.12
let step = 0
while step < 15
  let d = (low + high)/2
  alter vdp dc = $&d/2
  alter vdn dc = $&d/2
  alter @vfp[pulse] = [ 0.05 0 200n 1n 1n 1 2 ]
  alter @vfn[pulse] = [ 0.05 0 200n 1n 1n 1 2 ]
  tran 0.1n 400n 0 0.1n
  let qlo = v(lo)[length(v(lo)) - 1]
  if qlo > half
    let low = d
  else
    let high = d
  end
  let step = step + 1
end
let threshold_lo = (low + high)/2
echo lo threshold $&threshold_lo V

* Decision time past each threshold after an opposite decision, at 1 mV,
* 0.3 mV and 0.1 mV of overdrive. The search above shares this time step,
* because the threshold moves with it, and resolves it to 5 uV.
echo Timing both decisions at 1 mV, 0.3 mV and 0.1 mV overdrive
let overdrives[0] = 1e-3
let overdrives[1] = 0.3e-3
let overdrives[2] = 0.1e-3
while index < 3
  let overdrive = overdrives[index]
  let decision_hi = 0
  let decision_lo = 0
  let hi_ok = 0
  let lo_ok = 0

  let d = threshold_hi + overdrive
  alter vdp dc = $&d/2
  alter vdn dc = $&d/2
  alter @vfp[pulse] = [ -0.05 0 200n 1n 1n 1 2 ]
  alter @vfn[pulse] = [ -0.05 0 200n 1n 1n 1 2 ]
  tran 0.1n 400n 0 0.1n
  let hi_end = v(hi)[length(v(hi)) - 1]
  meas tran hi_first find v(hi) at=300n
  if index = 0
    meas tran icmp avg i(vcmp) from=66.667n to=400n
    let current = -icmp/2
  end
  if (hi_end > half) & (hi_first < half)
    let hi_ok = 1
    meas tran clk_rise when v(clk)=$&half rise=2
    meas tran hi_rise when v(hi)=$&half rise=1 from=340n
    let decision_hi = (hi_rise - clk_rise)*1e9
  end

  let d = threshold_lo - overdrive
  alter vdp dc = $&d/2
  alter vdn dc = $&d/2
  alter @vfp[pulse] = [ 0.05 0 200n 1n 1n 1 2 ]
  alter @vfn[pulse] = [ 0.05 0 200n 1n 1n 1 2 ]
  tran 0.1n 400n 0 0.1n
  let lo_end = v(lo)[length(v(lo)) - 1]
  meas tran lo_first find v(lo) at=300n
  if (lo_end > half) & (lo_first < half)
    let lo_ok = 1
    meas tran clk_rise when v(clk)=$&half rise=2
    meas tran lo_rise when v(lo)=$&half rise=1 from=340n
    let decision_lo = (lo_rise - clk_rise)*1e9
  end

  if hi_ok & lo_ok
    let decisions[index] = decision_hi
    if decision_lo > decision_hi
      let decisions[index] = decision_lo
    end
    echo overdrive $&overdrive V: hi $&decision_hi ns, lo $&decision_lo ns
  else
    let failed = failed + 1
    echo overdrive $&overdrive V: a decision failed
  end
  let index = index + 1
end

* Input capacitance of one signal input, small signal, in reset (clk low)
echo Input capacitance in reset
alter vdp dc = 0
alter vdn dc = 0
alter @vfp[pulse] = [ 0 0 200n 1n 1n 1 2 ]
alter @vfn[pulse] = [ 0 0 200n 1n 1n 1 2 ]
alter vdp ac = 1
save all
ac lin 1 1meg 1meg
let cin = abs(imag(i(vin)/v(inp_hi)))/(2*pi*1e6)*1e15

* Figures
let threshold_hi_mv = threshold_hi*1000
let threshold_lo_mv = threshold_lo*1000
echo threshold_hi_mv = $&threshold_hi_mv
echo threshold_lo_mv = $&threshold_lo_mv
if failed = 0
  let decision_ns = decisions[0]
  let decision_300uv_ns = decisions[1]
  let decision_100uv_ns = decisions[2]
  echo decision_ns = $&decision_ns
  echo decision_300uv_ns = $&decision_300uv_ns
  echo decision_100uv_ns = $&decision_100uv_ns
else
  echo A decision failed, so no decision times
end
let comparator_ua = current*1e6
echo comparator_ua = $&comparator_ua
echo input_cap_ff = $&cin
.endc

.end
