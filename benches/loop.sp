* Loop stability of the residue amplifier

* Bench transmission gate for the bottom-plate switches (the sampler's stand-in)
.subckt bench_tg a b en en_b vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp a en_b b vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

* One residue_amp with its bias cell, bottom-plate switches and load, switches held at DC levels.
* The loop is open between ota_outp/ota_outn and outp/outn, where the deck puts its probes.
.subckt loop_fixture vdd vss vcm vinp vinn vrefp vrefn ibias ota_outp ota_outn outp outn
+ rsta=0 rstb=0 ctop=0 chold=0 trk=0 flip=0 cso=0 dacz=0 cmfb_off=0

* Switch drives through 100 Ohm
vrsta rsta_s vss {rsta*vdd}
vrstab rstab_s vss {(1-rsta)*vdd}
vrstb rstb_s vss {rstb*vdd}
vrstbb rstbb_s vss {(1-rstb)*vdd}
vctop ctop_s vss {ctop*vdd}
vctopb ctopb_s vss {(1-ctop)*vdd}
vchold chold_s vss {chold*vdd}
vcholdb choldb_s vss {(1-chold)*vdd}
vtrk trk_s vss {trk*vdd}
vtrkb trkb_s vss {(1-trk)*vdd}
vflip flip_s vss {flip*vdd}
vflipb flipb_s vss {(1-flip)*vdd}
vcso cso_s vss {cso*vdd}
vcsob csob_s vss {(1-cso)*vdd}
vdacz dacz_s vss {dacz*vdd}
vdaczb daczb_s vss {(1-dacz)*vdd}
rrsta rsta_s rsta 100
rrstab rstab_s rsta_b 100
rrstb rstb_s rstb 100
rrstbb rstbb_s rstb_b 100
rctop ctop_s ctop 100
rctopb ctopb_s ctop_b 100
rchold chold_s chold 100
rcholdb choldb_s chold_b 100
rtrk trk_s trk 100
rtrkb trkb_s trk_b 100
rflip flip_s flip 100
rflipb flipb_s flip_b 100
rcso cso_s cso 100
rcsob csob_s cso_b 100
rdacz dacz_s dacz 100
rdaczb daczb_s dacz_b 100

* Blocks
xbias vdd vss ibias ib_amp vclamp bias
xamp vdd vss vcm ib_amp vclamp ota_outp ota_outn outp outn bsp bsn bfp bfn
+ gtp0 gtp1 gtp2 gtp3 gtp4 gtn0 gtn1 gtn2 gtn3 gtn4 otp0 otp1 otp2 otp3 otn0 otn1 otn2 otn3
+ rsta rsta_b rstb rstb_b ctop ctop_b chold chold_b residue_amp

* Cs bottom plates: input, output (cso) and DAC levels (dacp and dacn held off)
xsip bsp vinp trk trk_b vdd vss bench_tg
xsin bsn vinn trk trk_b vdd vss bench_tg
xsop bsp outp cso cso_b vdd vss bench_tg
xson bsn outn cso cso_b vdd vss bench_tg
xszp bsp vcm dacz dacz_b vdd vss bench_tg
xszn bsn vcm dacz dacz_b vdd vss bench_tg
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

* Operating point. The summing nodes and the CMFB node hold charge, so a DC solution needs
* paths that stand for it: 1 GOhm from each output to its summing node (offset storage), and
* 10 GOhm from each output, less the reset voltage vcm - vclamp, to the CMFB node. Both act
* below 1 kHz only, and the sweep starts at 10 kHz.
rdcp outp xamp.sump 1g
rdcn outn xamp.sumn 1g
ecmp cmp outp vclamp vcm 1
ecmn cmn outn vclamp vcm 1
rcmp cmp xamp.vcmfb 10g
rcmn cmn xamp.vcmfb 10g

* With cmfb_off=1 the CMFB node is held at AC ground, which leaves only the positive common-mode
* path through S1 (thesis section 7.3.5) in the common-mode loop
ccmfb_off xamp.vcmfb vss {max(cmfb_off, 1e-18)}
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

* Bias current, 10 uA into each bias cell
iba 0 iba 10u
ibh 0 ibh 10u
ibr 0 ibr 10u
ibq 0 ibq 10u

* Amplify: Cs on vcm (D = 0), Cf on the output
xa vdd 0 vcm vinp vinn vrefp vrefn iba ota_outp_a ota_outn_a outp_a outn_a loop_fixture
+ ctop=1 flip=1 dacz=1
* Hold: Cf alone in feedback, Cs top plates on vcm and bottom plates on the output
xh vdd 0 vcm vinp vinn vrefp vrefn ibh ota_outp_h ota_outn_h outp_h outn_h loop_fixture
+ chold=1 flip=1 cso=1
* Reset (RST-b): S1 closed, Cs and Cf tracking the input
xr vdd 0 vcm vinp vinn vrefp vrefn ibr ota_outp_r ota_outn_r outp_r outn_r loop_fixture
+ rstb=1 ctop=1 trk=1
* Reset with the CMFB node held: the positive common-mode path alone
xq vdd 0 vcm vinp vinn vrefp vrefn ibq ota_outp_q ota_outn_q outp_q outn_q loop_fixture
+ rstb=1 ctop=1 trk=1 cmfb_off=1

* Tian probes: voltage source from the OTA pin to the output net, current into the output net
vpa outp_a ota_outp_a dc 0 ac 0
vna outn_a ota_outn_a dc 0 ac 0
ipa 0 outp_a dc 0 ac 0
ina 0 outn_a dc 0 ac 0
vph outp_h ota_outp_h dc 0 ac 0
vnh outn_h ota_outn_h dc 0 ac 0
iph 0 outp_h dc 0 ac 0
inh 0 outn_h dc 0 ac 0
vpr outp_r ota_outp_r dc 0 ac 0
vnr outn_r ota_outn_r dc 0 ac 0
ipr 0 outp_r dc 0 ac 0
inr 0 outn_r dc 0 ac 0
vpq outp_q ota_outp_q dc 0 ac 0
vnq outn_q ota_outn_q dc 0 ac 0
ipq 0 outp_q dc 0 ac 0
inq 0 outn_q dc 0 ac 0

* Starting guesses for the operating point. The first stage's common-mode sense and the
* CMFB form loops that the DC solver can leave at a rail without a guess near the real levels.
.nodeset v(outp_a)=0.85 v(outn_a)=0.85 v(xa.xamp.sump)=0.85 v(xa.xamp.sumn)=0.85 v(xa.xamp.fp)={vdd-0.8} v(xa.xamp.fn)={vdd-0.8} v(xa.xamp.xc)={vdd-0.8}
+ v(xa.xamp.fxp)=0.85 v(xa.xamp.fxn)=0.85 v(xa.xamp.vcmfb)=0.85 v(xa.xamp.tail)=0.3
+ v(outp_h)=0.85 v(outn_h)=0.85 v(xh.xamp.sump)=0.85 v(xh.xamp.sumn)=0.85 v(xh.xamp.fp)={vdd-0.8} v(xh.xamp.fn)={vdd-0.8} v(xh.xamp.xc)={vdd-0.8}
+ v(xh.xamp.fxp)=0.85 v(xh.xamp.fxn)=0.85 v(xh.xamp.vcmfb)=0.85 v(xh.xamp.tail)=0.3
+ v(outp_r)=0.85 v(outn_r)=0.85 v(xr.xamp.sump)=0.85 v(xr.xamp.sumn)=0.85 v(xr.xamp.fp)={vdd-0.8} v(xr.xamp.fn)={vdd-0.8} v(xr.xamp.xc)={vdd-0.8}
+ v(xr.xamp.fxp)=0.85 v(xr.xamp.fxn)=0.85 v(xr.xamp.vcmfb)=0.85 v(xr.xamp.tail)=0.3
+ v(outp_q)=0.85 v(outn_q)=0.85 v(xq.xamp.sump)=0.85 v(xq.xamp.sumn)=0.85 v(xq.xamp.fp)={vdd-0.8} v(xq.xamp.fn)={vdd-0.8} v(xq.xamp.xc)={vdd-0.8}
+ v(xq.xamp.fxp)=0.85 v(xq.xamp.fxn)=0.85 v(xq.xamp.vcmfb)=0.85 v(xq.xamp.tail)=0.3

.control
set wr_singlescale
set wr_vecnames
op
echo "loop: operating point"
print v(outp_a) v(outn_a) v(outp_h) v(outn_h) v(outp_r) v(outn_r) v(xa.xamp.vcmfb) v(xa.vclamp)
let vcm_out_a = (v(outp_a) + v(outn_a)) / 2
let vcm_out_h = (v(outp_h) + v(outn_h)) / 2
let vcm_out_r = (v(outp_r) + v(outn_r)) / 2
echo "op_cm_amp_v = $&vcm_out_a"
echo "op_cm_hold_v = $&vcm_out_h"
echo "op_cm_reset_v = $&vcm_out_r"

* Differential: voltage injection, then current injection
alter vpa acmag=1
alter vna acmag=-1
alter vph acmag=1
alter vnh acmag=-1
alter vpr acmag=1
alter vnr acmag=-1
ac dec 40 10k 10g
wrdata loop_dm_v.txt v(outp_a) v(outn_a) i(vpa) i(vna) v(outp_h) v(outn_h) i(vph) i(vnh) v(outp_r) v(outn_r) i(vpr) i(vnr) v(xa.xamp.sump) v(xa.xamp.sumn)
alter vpa acmag=0
alter vna acmag=0
alter vph acmag=0
alter vnh acmag=0
alter vpr acmag=0
alter vnr acmag=0
alter ipa acmag=1
alter ina acmag=-1
alter iph acmag=1
alter inh acmag=-1
alter ipr acmag=1
alter inr acmag=-1
ac dec 40 10k 10g
wrdata loop_dm_i.txt v(outp_a) v(outn_a) i(vpa) i(vna) v(outp_h) v(outn_h) i(vph) i(vnh) v(outp_r) v(outn_r) i(vpr) i(vnr)

* Common mode: the same with both sides in phase
alter ipa acmag=0
alter ina acmag=0
alter iph acmag=0
alter inh acmag=0
alter ipr acmag=0
alter inr acmag=0
alter vpa acmag=1
alter vna acmag=1
alter vpr acmag=1
alter vnr acmag=1
alter vpq acmag=1
alter vnq acmag=1
ac dec 40 10k 10g
wrdata loop_cm_v.txt v(outp_a) v(outn_a) i(vpa) i(vna) v(outp_r) v(outn_r) i(vpr) i(vnr) v(outp_q) v(outn_q) i(vpq) i(vnq)
alter vpa acmag=0
alter vna acmag=0
alter vpr acmag=0
alter vnr acmag=0
alter vpq acmag=0
alter vnq acmag=0
alter ipa acmag=1
alter ina acmag=1
alter ipr acmag=1
alter inr acmag=1
alter ipq acmag=1
alter inq acmag=1
ac dec 40 10k 10g
wrdata loop_cm_i.txt v(outp_a) v(outn_a) i(vpa) i(vna) v(outp_r) v(outn_r) i(vpr) i(vnr) v(outp_q) v(outn_q) i(vpq) i(vnq)
echo "loop: four probe runs written"
.endc
.end
