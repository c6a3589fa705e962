* Sampler switch resistance, tracking and trim selection

vsup vdd 0 {vdd}

* References, inputs and amplifier outputs through their source resistance
vrefp_source refp_source 0 1.25
rrefp refp_source vrefp 50
crefp vrefp 0 10p
vrefn_source refn_source 0 0.45
rrefn refn_source vrefn 50
crefn vrefn 0 10p
vcm_source cm_source 0 0.85
rcm cm_source vcm 50
ccm vcm 0 10p
vinp_source inp_source 0 0.85
rinp inp_source vinp 50
vinn_source inn_source 0 0.85
rinn inn_source vinn 50
voutp_source outp_source 0 0.85
routp outp_source outp 100
voutn_source outn_source 0 0.85
routn outn_source outn 100

* Static levels for the drive pins of the resistance instances
vhigh high 0 {vdd}
vlow low 0 0

* Input gates with trk on and gain trim code 31, so every gtp group sits on bfp.
* Each plate is forced 10 mV above its source through an ammeter.
xtrack vdd 0 vinp vinn vrefp vrefn vcm outp outn bsp_t bsn_t bfp_t bfn_t
+ gtp0_t gtp1_t gtp2_t gtp3_t gtp4_t gtn0_t gtn1_t gtn2_t gtn3_t gtn4_t
+ otp0_t otp1_t otp2_t otp3_t otn0_t otn1_t otn2_t otn3_t
+ high high high high high low low low low
+ high low low high low high low high low high low high low high low high
+ sampler
etsp bsp_tf 0 vinp 0 1
vtsp bsp_tf bsp_ta dc 0.01
vatsp bsp_ta bsp_t 0
etfp bfp_tf 0 vinp 0 1
vtfp bfp_tf bfp_ta dc 0.01
vatfp bfp_ta bfp_t 0
eg4 gtp4_tf 0 bfp_t 0 1
vg4 gtp4_tf gtp4_ta dc 0.01
vag4 gtp4_ta gtp4_t 0

* Output gates with cso and flip on
xout vdd 0 vinp vinn vrefp vrefn vcm outp outn bsp_o bsn_o bfp_o bfn_o
+ gtp0_o gtp1_o gtp2_o gtp3_o gtp4_o gtn0_o gtn1_o gtn2_o gtn3_o gtn4_o
+ otp0_o otp1_o otp2_o otp3_o otn0_o otn1_o otn2_o otn3_o
+ high high high high high low low low low
+ low high high low high low low high low high low high low high low high
+ sampler
ecso bsp_of 0 outp 0 1
vcso bsp_of bsp_oa dc 0.01
vacso bsp_oa bsp_o 0
eflip bfp_of 0 outp 0 1
vflip bfp_of bfp_oa dc 0.01
vaflip bfp_oa bfp_o 0

* Parasitic load on the output net in hold, cso and flip on, plates bare
vpar outq 0 dc 0.85 ac 1
xpar vdd 0 vinp vinn vrefp vrefn vcm outq outn bsp_q bsn_q bfp_q bfn_q
+ gtp0_q gtp1_q gtp2_q gtp3_q gtp4_q gtn0_q gtn1_q gtn2_q gtn3_q gtn4_q
+ otp0_q otp1_q otp2_q otp3_q otn0_q otn1_q otn2_q otn3_q
+ high high high high high low low low low
+ low high high low high low low high low high low high low high low high
+ sampler

* DAC gates, one instance for each level
xdp vdd 0 vinp vinn vrefp vrefn vcm outp outn bsp_p bsn_p bfp_p bfn_p
+ gtp0_p gtp1_p gtp2_p gtp3_p gtp4_p gtn0_p gtn1_p gtn2_p gtn3_p gtn4_p
+ otp0_p otp1_p otp2_p otp3_p otn0_p otn1_p otn2_p otn3_p
+ high high high high high low low low low
+ low high low high low high high low low high low high low high low high
+ sampler
edp bsp_pf 0 vrefp 0 1
vdp bsp_pf bsp_pa dc -0.01
vadp bsp_pa bsp_p 0
xdz vdd 0 vinp vinn vrefp vrefn vcm outp outn bsp_z bsn_z bfp_z bfn_z
+ gtp0_z gtp1_z gtp2_z gtp3_z gtp4_z gtn0_z gtn1_z gtn2_z gtn3_z gtn4_z
+ otp0_z otp1_z otp2_z otp3_z otn0_z otn1_z otn2_z otn3_z
+ high high high high high low low low low
+ low high low high low high low high high low low high low high low high
+ sampler
edz bsp_zf 0 vcm 0 1
vdz bsp_zf bsp_za dc 0.01
vadz bsp_za bsp_z 0
xdn vdd 0 vinp vinn vrefp vrefn vcm outp outn bsp_n bsn_n bfp_n bfn_n
+ gtp0_n gtp1_n gtp2_n gtp3_n gtp4_n gtn0_n gtn1_n gtn2_n gtn3_n gtn4_n
+ otp0_n otp1_n otp2_n otp3_n otn0_n otn1_n otn2_n otn3_n
+ high high high high high low low low low
+ low high low high low high low high low high high low low high low high
+ sampler
edn bsp_nf 0 vrefn 0 1
vdn bsp_nf bsp_na dc 0.01
vadn bsp_na bsp_n 0

* Trim selection with gain code 10110 and offset code 0110 in ostep, and the
* complements, with the Cf plates held at 1.0 V and 0.7 V
vbfp bfp_source 0 1.0
vbfn bfn_source 0 0.7
xcodea vdd 0 vinp vinn vrefp vrefn vcm outp outn bsp_a bsn_a bfp_a bfn_a
+ gtp0_a gtp1_a gtp2_a gtp3_a gtp4_a gtn0_a gtn1_a gtn2_a gtn3_a gtn4_a
+ otp0_a otp1_a otp2_a otp3_a otn0_a otn1_a otn2_a otn3_a
+ low high high low high low high high low
+ low high low high low high low high low high low high high low low high
+ sampler
rbfpa bfp_source bfp_a 1k
rbfna bfn_source bfn_a 1k
xcodeb vdd 0 vinp vinn vrefp vrefn vcm outp outn bsp_b bsn_b bfp_b bfn_b
+ gtp0_b gtp1_b gtp2_b gtp3_b gtp4_b gtn0_b gtn1_b gtn2_b gtn3_b gtn4_b
+ otp0_b otp1_b otp2_b otp3_b otn0_b otn1_b otn2_b otn3_b
+ high low low high low high low low high
+ low high low high low high low high low high low high high low low high
+ sampler
rbfpb bfp_source bfp_b 1k
rbfnb bfn_source bfn_b 1k
* Offset units in orst, code 0110
xreset vdd 0 vinp vinn vrefp vrefn vcm outp outn bsp_r bsn_r bfp_r bfn_r
+ gtp0_r gtp1_r gtp2_r gtp3_r gtp4_r gtn0_r gtn1_r gtn2_r gtn3_r gtn4_r
+ otp0_r otp1_r otp2_r otp3_r otn0_r otn1_r otn2_r otn3_r
+ low high high low high low high high low
+ low high low high low high low high low high low high low high high low
+ sampler

* Tracking. The Cs plate leaves vrefn for vinp = 1.25 V and bsn leaves vrefp
* for vinn = 0.45 V, each loaded by 56 MIM units, with 1 ns drive edges.
vinp2_source inp2_source 0 1.25
rinp2 inp2_source vinp2 50
vinn2_source inn2_source 0 0.45
rinn2 inn2_source vinn2 50
vtrk trk_source 0 pwl(0 0 12n 0 13n {vdd})
vtrk_b trk_b_source 0 pwl(0 {vdd} 12n {vdd} 13n 0)
vdacn dacn_source 0 pwl(0 {vdd} 10n {vdd} 11n 0)
vdacn_b dacn_b_source 0 pwl(0 0 10n 0 11n {vdd})
rtrk trk_source trk 200
rtrk_b trk_b_source trk_b 200
rdacn dacn_source dacn 200
rdacn_b dacn_b_source dacn_b 200
xtrans vdd 0 vinp2 vinn2 vrefp vrefn vcm outp outn bsp bsn bfp bfn
+ gtp0 gtp1 gtp2 gtp3 gtp4 gtn0 gtn1 gtn2 gtn3 gtn4
+ otp0 otp1 otp2 otp3 otn0 otn1 otn2 otn3
+ low low low low low low low low low
+ trk trk_b low high low high low high low high dacn dacn_b low high high low
+ sampler
xcsp top bsp sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=56
xcsn top bsn sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=56
rtop top vcm 1k

.control
set num_threads=1

* Make every vector before the first analysis, so that it outlives every plot
let ron_max = 0
let ron_mid = 0
let ron_min = 0
let ron_cf_max = 0
let ron_out_max = 0
let ron_flip_max = 0
let ron_trim_max = 0
let ron_vrefp = 0
let ron_vcm = 0
let ron_vrefn = 0
let errors = 0
let track_error = 0
let settle = 0
let cpar = 0

echo Input gates over 0.45 to 1.25 V
save all
dc vinp_source 0.45 1.25 0.01
let rtsp = (v(bsp_t) - v(vinp))/i(vatsp)
let rtfp = (v(bfp_t) - v(vinp))/(i(vatfp) + i(vag4))
let rg4 = (v(gtp4_t) - v(bfp_t))/i(vag4)
let ron_max = vecmax(rtsp)
let ron_min = vecmin(rtsp)
let ron_cf_max = vecmax(rtfp)
let ron_trim_max = vecmax(rg4)
meas dc rmid find rtsp at=0.85
let ron_mid = rmid

echo Output gates over 0.45 to 1.25 V
dc voutp_source 0.45 1.25 0.01
let rcso = (v(bsp_o) - v(outp))/i(vacso)
let rflip = (v(bfp_o) - v(outp))/i(vaflip)
let ron_out_max = vecmax(rcso)
let ron_flip_max = vecmax(rflip)

echo DAC gates and trim selection
op
let ron_vrefp = (v(bsp_p) - v(vrefp))/i(vadp)
let ron_vcm = (v(bsp_z) - v(vcm))/i(vadz)
let ron_vrefn = (v(bsp_n) - v(vrefn))/i(vadn)

* Expected plate of every trim node, bfp at 1.0 V and bfn at 0.7 V
let bad = 0
let bad = bad + (abs(v(gtp0_a) - v(bfn_a)) gt 1e-3) + (abs(v(gtp1_a) - v(bfp_a)) gt 1e-3)
let bad = bad + (abs(v(gtp2_a) - v(bfp_a)) gt 1e-3) + (abs(v(gtp3_a) - v(bfn_a)) gt 1e-3)
let bad = bad + (abs(v(gtp4_a) - v(bfp_a)) gt 1e-3)
let bad = bad + (abs(v(gtn0_a) - v(bfp_a)) gt 1e-3) + (abs(v(gtn1_a) - v(bfn_a)) gt 1e-3)
let bad = bad + (abs(v(gtn2_a) - v(bfn_a)) gt 1e-3) + (abs(v(gtn3_a) - v(bfp_a)) gt 1e-3)
let bad = bad + (abs(v(gtn4_a) - v(bfn_a)) gt 1e-3)
let bad = bad + (abs(v(gtp0_b) - v(bfp_b)) gt 1e-3) + (abs(v(gtp1_b) - v(bfn_b)) gt 1e-3)
let bad = bad + (abs(v(gtp2_b) - v(bfn_b)) gt 1e-3) + (abs(v(gtp3_b) - v(bfp_b)) gt 1e-3)
let bad = bad + (abs(v(gtp4_b) - v(bfn_b)) gt 1e-3)
let bad = bad + (abs(v(gtn0_b) - v(bfn_b)) gt 1e-3) + (abs(v(gtn1_b) - v(bfp_b)) gt 1e-3)
let bad = bad + (abs(v(gtn2_b) - v(bfp_b)) gt 1e-3) + (abs(v(gtn3_b) - v(bfn_b)) gt 1e-3)
let bad = bad + (abs(v(gtn4_b) - v(bfp_b)) gt 1e-3)
* Offset code 0110 in ostep, p side vcm vrefp vrefp vrefn, n side vcm vrefn vrefn vrefp
let bad = bad + (abs(v(otp0_a) - v(vcm)) gt 1e-3) + (abs(v(otp1_a) - v(vrefp)) gt 1e-3)
let bad = bad + (abs(v(otp2_a) - v(vrefp)) gt 1e-3) + (abs(v(otp3_a) - v(vrefn)) gt 1e-3)
let bad = bad + (abs(v(otn0_a) - v(vcm)) gt 1e-3) + (abs(v(otn1_a) - v(vrefn)) gt 1e-3)
let bad = bad + (abs(v(otn2_a) - v(vrefn)) gt 1e-3) + (abs(v(otn3_a) - v(vrefp)) gt 1e-3)
* Complement 1001, p side vrefp vcm vcm vcm, n side vrefn vcm vcm vcm
let bad = bad + (abs(v(otp0_b) - v(vrefp)) gt 1e-3) + (abs(v(otp1_b) - v(vcm)) gt 1e-3)
let bad = bad + (abs(v(otp2_b) - v(vcm)) gt 1e-3) + (abs(v(otp3_b) - v(vcm)) gt 1e-3)
let bad = bad + (abs(v(otn0_b) - v(vrefn)) gt 1e-3) + (abs(v(otn1_b) - v(vcm)) gt 1e-3)
let bad = bad + (abs(v(otn2_b) - v(vcm)) gt 1e-3) + (abs(v(otn3_b) - v(vcm)) gt 1e-3)
* Every unit at vcm in orst
let bad = bad + (abs(v(otp0_r) - v(vcm)) gt 1e-3) + (abs(v(otp1_r) - v(vcm)) gt 1e-3)
let bad = bad + (abs(v(otp2_r) - v(vcm)) gt 1e-3) + (abs(v(otp3_r) - v(vcm)) gt 1e-3)
let bad = bad + (abs(v(otn0_r) - v(vcm)) gt 1e-3) + (abs(v(otn1_r) - v(vcm)) gt 1e-3)
let bad = bad + (abs(v(otn2_r) - v(vcm)) gt 1e-3) + (abs(v(otn3_r) - v(vcm)) gt 1e-3)
let errors = bad

echo Parasitic load on outp in hold
ac lin 1 1meg 1meg
let cpar = abs(imag(i(vpar)))/(2*pi*1e6)*1e15

echo Tracking a full-scale step in one half phase
save v(bsp) v(bsn) v(vinp2) v(vinn2) i(vsup)
tran 0.1n 180n
meas tran ep find v(bsp) at=175.7n
meas tran en find v(bsn) at=175.7n
meas tran vp find v(vinp2) at=175.7n
meas tran vn find v(vinn2) at=175.7n
let ferr_p = abs(ep - vp)/0.8*100
let ferr_n = abs(en - vn)/0.8*100
let track_error = ferr_p
if ferr_n > ferr_p
  let track_error = ferr_n
end
meas tran tsettle when v(bsp)=1.2496 rise=1
let settle = (tsettle - 12.5e-9)*1e9

* Figures
echo ron_max_ohm = $&ron_max
echo ron_mid_ohm = $&ron_mid
echo ron_min_ohm = $&ron_min
echo ron_cf_max_ohm = $&ron_cf_max
echo ron_trim4_max_ohm = $&ron_trim_max
echo ron_cso_max_ohm = $&ron_out_max
echo ron_flip_max_ohm = $&ron_flip_max
echo ron_vrefp_ohm = $&ron_vrefp
echo ron_vcm_ohm = $&ron_vcm
echo ron_vrefn_ohm = $&ron_vrefn
echo outp_parasitic_ff = $&cpar
echo trim_errors = $&errors
echo track_error_pct = $&track_error
echo track_settle_ns = $&settle
.endc

.end
