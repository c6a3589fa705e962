* OTA DC gain in the multiply-by-2 configuration

* Bench transmission gate for the bottom-plate switches (the sampler's stand-in)
.subckt bench_tg a b en en_b vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp a en_b b vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

* residue_amp with its bias cell in amplify (D = 0): Cs bottom plates on the DAC level,
* Cf bottom plates on the output net, gain code 16, offset code 8, comparator load
.subckt gain_fixture vdd vss vcm vdacp vdacn vinp vinn vrefp vrefn ibias outp outn levp levn

* Switch drives for amplify: ctop, flip and dacz on
vhi on vss {vdd}
vlo off vss 0
rctop on ctop 100
rctopb off ctop_b 100
rflip on flip 100
rflipb off flip_b 100
rdacz on dacz 100
rdaczb off dacz_b 100
rtrk off trk 100
rtrkb on trk_b 100
rcso off cso 100
rcsob on cso_b 100
rrsta off rsta 100
rrstab on rsta_b 100
rrstb off rstb 100
rrstbb on rstb_b 100
rchold off chold 100
rcholdb on chold_b 100

* Blocks
xbias vdd vss ibias ib_amp vclamp bias
xamp vdd vss vcm ib_amp vclamp outp outn outp outn bsp bsn bfp bfn
+ gtp0 gtp1 gtp2 gtp3 gtp4 gtn0 gtn1 gtn2 gtn3 gtn4 otp0 otp1 otp2 otp3 otn0 otn1 otn2 otn3
+ rsta rsta_b rstb rstb_b ctop ctop_b chold chold_b residue_amp

* Cs bottom plates: input, output (cso) and DAC levels (dacp and dacn held off)
xsip bsp vinp trk trk_b vdd vss bench_tg
xsin bsn vinn trk trk_b vdd vss bench_tg
xsop bsp outp cso cso_b vdd vss bench_tg
xson bsn outn cso cso_b vdd vss bench_tg
xszp bsp vdacp dacz dacz_b vdd vss bench_tg
xszn bsn vdacn dacz dacz_b vdd vss bench_tg
xspp bsp vrefp vss vdd vdd vss bench_tg
xspn bsn vrefn vss vdd vdd vss bench_tg
xsnp bsp vrefn vss vdd vdd vss bench_tg
xsnn bsn vrefp vss vdd vdd vss bench_tg

* Cf bottom plates: input and flip to the output
xfip bfp vinp trk trk_b vdd vss bench_tg
xfin bfn vinn trk trk_b vdd vss bench_tg
xffp bfp outp flip flip_b vdd vss bench_tg
xffn bfn outn flip flip_b vdd vss bench_tg

* Gain trim at code 16: group 4 on its own side's Cf plate, groups 0 to 3 on the other side's
xg0p gtp0 bfn vdd vss vdd vss bench_tg
xg1p gtp1 bfn vdd vss vdd vss bench_tg
xg2p gtp2 bfn vdd vss vdd vss bench_tg
xg3p gtp3 bfn vdd vss vdd vss bench_tg
xg4p gtp4 bfp vdd vss vdd vss bench_tg
xg0n gtn0 bfp vdd vss vdd vss bench_tg
xg1n gtn1 bfp vdd vss vdd vss bench_tg
xg2n gtn2 bfp vdd vss vdd vss bench_tg
xg3n gtn3 bfp vdd vss vdd vss bench_tg
xg4n gtn4 bfn vdd vss vdd vss bench_tg

* Offset trim at code 8: every unit on vcm
xo0p otp0 vcm vdd vss vdd vss bench_tg
xo1p otp1 vcm vdd vss vdd vss bench_tg
xo2p otp2 vcm vdd vss vdd vss bench_tg
xo3p otp3 vcm vdd vss vdd vss bench_tg
xo0n otn0 vcm vdd vss vdd vss bench_tg
xo1n otn1 vcm vdd vss vdd vss bench_tg
xo2n otn2 vcm vdd vss vdd vss bench_tg
xo3n otn3 vcm vdd vss vdd vss bench_tg

* Comparator inputs, two comparators on each output
ccmpp outp vss 20f
ccmpn outn vss 20f

* Operating point. 1 GOhm from each output through a level offset to its summing node holds
* the output at the chosen level (no DC current flows in it), and 10 GOhm from each output, less
* the reset voltage vcm - vclamp, to the CMFB node stands for the charge of the CMFB capacitors.
* Both act below 1 kHz. The gain is read at 10 Hz, far below the OTA's own pole, as the ratio
* of the OTA's differential output to its differential input, which holds whatever the feedback.
elevp lp outp levp vss 1
elevn ln outn levn vss 1
rdcp lp xamp.sump 1g
rdcn ln xamp.sumn 1g
ecmp cmp outp vclamp vcm 1
ecmn cmn outn vclamp vcm 1
rcmp cmp xamp.vcmfb 10g
rcmn cmn xamp.vcmfb 10g
.ends

* Supplies and references through source resistance
vsup vdd 0 {vdd}
vcm_s vcm_s 0 0.85
vrefp_s vrefp_s 0 1.25
vrefn_s vrefn_s 0 0.45
vin_s vin_s 0 0.85
rcm vcm_s vcm 10
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
rinp vin_s vinp 100
rinn vin_s vinn 100
ib 0 ib 10u

* DAC level: vcm with a small differential AC signal
vdacp vdacp_s 0 dc 0.85 ac 0.5
vdacn vdacn_s 0 dc 0.85 ac -0.5
rdacp vdacp_s vdacp 10
rdacn vdacn_s vdacn 10

* Output level sources: the output sits at -(levp - levn) differential
vlp levp 0 0
vln levn 0 0

xdut vdd 0 vcm vdacp vdacn vinp vinn vrefp vrefn ib outp outn levp levn gain_fixture

.control
set gain_min = 1000
set gains = ( )
foreach level -0.8 -0.6 -0.4 -0.2 0 0.2 0.4 0.6 0.8
  let half = -$level / 2
  let mhalf = $level / 2
  alter vlp dc = $&half
  alter vln dc = $&mhalf
  op
  let out_dc = v(outp) - v(outn)
  let cm_dc = (v(outp) + v(outn)) / 2
  set out_level = $&out_dc
  set out_cm = $&cm_dc
  ac lin 1 10 10
  let out_d = v(outp) - v(outn)
  let in_d = v(xdut.xamp.sump) - v(xdut.xamp.sumn)
  let gain = db(out_d / in_d)
  echo "ota_gain: output $out_level V differential at $out_cm V common mode, gain $&gain dB"
  set gains = ( $gains $&gain )
  if $level = 0
    set gain_mid = $&gain
  end
  if gain < $gain_min
    set gain_min = $&gain
  end
end
* Print the figures only when every level gave a gain
if $#gains = 9
  echo "gain_min_db = $gain_min"
  echo "gain_mid_db = $gain_mid"
else
  echo "ota_gain: only $#gains of 9 levels gave a gain, no figure"
end
.endc
.end
