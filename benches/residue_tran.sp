* Residue amplifier transient through RST-a, RST-b, H0 and A1

* Bench transmission gate for the bottom-plate switches (the sampler's stand-in)
.subckt bench_tg a b en en_b vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp a en_b b vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

* Supplies and references through source resistance
vsup vdd 0 {vdd}
vcm_s vcm_s 0 0.85
vrefp_s vrefp_s 0 1.25
vrefn_s vrefn_s 0 0.45
rcm vcm_s vcm 10
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
ib 0 ib 10u

* Input +0.3 V differential at vcm, through 100 Ohm
vinp_s vinp_s 0 1.0
vinn_s vinn_s 0 0.7
rinp vinp_s vinp 100
rinn vinn_s vinn 100

* Switch drives: 1 ns edges through 100 Ohm, half phase 166.67 ns, A1 stretched to 1 us so
* that the settled residue can be read. Top-plate drives fall 3 ns before bottom-plate drives.
.param t_rsta=500n t_rstb=833.33n t_h0=1166.67n t_a1=2166.67n
.param gap=3n edge=1n
vrsta rsta_s 0 pwl(0 {vdd} {t_rsta} {vdd} {t_rsta+edge} 0)
vrstab rstab_s 0 pwl(0 0 {t_rsta} 0 {t_rsta+edge} {vdd})
vrstb rstb_s 0 pwl(0 0 {t_rsta+gap} 0 {t_rsta+gap+edge} {vdd} {t_rstb} {vdd} {t_rstb+edge} 0)
vrstbb rstbb_s 0 pwl(0 {vdd} {t_rsta+gap} {vdd} {t_rsta+gap+edge} 0 {t_rstb} 0 {t_rstb+edge} {vdd})
vtrk trk_s 0 pwl(0 {vdd} {t_rstb+gap} {vdd} {t_rstb+gap+edge} 0)
vtrkb trkb_s 0 pwl(0 0 {t_rstb+gap} 0 {t_rstb+gap+edge} {vdd})
vflip flip_s 0 pwl(0 0 {t_rstb+2*gap} 0 {t_rstb+2*gap+edge} {vdd})
vflipb flipb_s 0 pwl(0 {vdd} {t_rstb+2*gap} {vdd} {t_rstb+2*gap+edge} 0)
vcso cso_s 0 pwl(0 0 {t_rstb+2*gap} 0 {t_rstb+2*gap+edge} {vdd} {t_h0} {vdd} {t_h0+edge} 0)
vcsob csob_s 0 pwl(0 {vdd} {t_rstb+2*gap} {vdd} {t_rstb+2*gap+edge} 0 {t_h0} 0 {t_h0+edge} {vdd})
vdacp dacp_s 0 pwl(0 0 {t_h0+gap} 0 {t_h0+gap+edge} {vdd})
vdacpb dacpb_s 0 pwl(0 {vdd} {t_h0+gap} {vdd} {t_h0+gap+edge} 0)
vctop ctop_s 0 {vdd}
vctopb ctopb_s 0 0
vchold chold_s 0 0
vcholdb choldb_s 0 {vdd}
rrsta rsta_s rsta 100
rrstab rstab_s rsta_b 100
rrstb rstb_s rstb 100
rrstbb rstbb_s rstb_b 100
rtrk trk_s trk 100
rtrkb trkb_s trk_b 100
rflip flip_s flip 100
rflipb flipb_s flip_b 100
rcso cso_s cso 100
rcsob csob_s cso_b 100
rdacp dacp_s dacp 100
rdacpb dacpb_s dacp_b 100
rctop ctop_s ctop 100
rctopb ctopb_s ctop_b 100
rchold chold_s chold 100
rcholdb choldb_s chold_b 100

* Blocks; the OTA pins join the output net here, as one level up
xbias vdd 0 ib ib_amp vclamp bias
xdut vdd 0 vcm ib_amp vclamp outp outn outp outn bsp bsn bfp bfn
+ gtp0 gtp1 gtp2 gtp3 gtp4 gtn0 gtn1 gtn2 gtn3 gtn4 otp0 otp1 otp2 otp3 otn0 otn1 otn2 otn3
+ rsta rsta_b rstb rstb_b ctop ctop_b chold chold_b residue_amp

* Cs bottom plates: input, output in H0, DAC level for D = +1 (p side to vrefp, n side to vrefn)
xsip bsp vinp trk trk_b vdd 0 bench_tg
xsin bsn vinn trk trk_b vdd 0 bench_tg
xsop bsp outp cso cso_b vdd 0 bench_tg
xson bsn outn cso cso_b vdd 0 bench_tg
xspp bsp vrefp dacp dacp_b vdd 0 bench_tg
xspn bsn vrefn dacp dacp_b vdd 0 bench_tg

* Cf bottom plates: input, then flip to the output
xfip bfp vinp trk trk_b vdd 0 bench_tg
xfin bfn vinn trk trk_b vdd 0 bench_tg
xffp bfp outp flip flip_b vdd 0 bench_tg
xffn bfn outn flip flip_b vdd 0 bench_tg

* Gain trim at code 16 and offset trim at code 8, held
xg0p gtp0 bfn vdd 0 vdd 0 bench_tg
xg1p gtp1 bfn vdd 0 vdd 0 bench_tg
xg2p gtp2 bfn vdd 0 vdd 0 bench_tg
xg3p gtp3 bfn vdd 0 vdd 0 bench_tg
xg4p gtp4 bfp vdd 0 vdd 0 bench_tg
xg0n gtn0 bfp vdd 0 vdd 0 bench_tg
xg1n gtn1 bfp vdd 0 vdd 0 bench_tg
xg2n gtn2 bfp vdd 0 vdd 0 bench_tg
xg3n gtn3 bfp vdd 0 vdd 0 bench_tg
xg4n gtn4 bfn vdd 0 vdd 0 bench_tg
xo0p otp0 vcm vdd 0 vdd 0 bench_tg
xo1p otp1 vcm vdd 0 vdd 0 bench_tg
xo2p otp2 vcm vdd 0 vdd 0 bench_tg
xo3p otp3 vcm vdd 0 vdd 0 bench_tg
xo0n otn0 vcm vdd 0 vdd 0 bench_tg
xo1n otn1 vcm vdd 0 vdd 0 bench_tg
xo2n otn2 vcm vdd 0 vdd 0 bench_tg
xo3n otn3 vcm vdd 0 vdd 0 bench_tg

* Comparator inputs
ccmpp outp 0 20f
ccmpn outn 0 20f

.save v(outp) v(outn) v(xdut.sump) v(xdut.sumn) v(xdut.vcmfb) v(vclamp) i(vsup)
.control
tran 0.2n 2.3u
let out_d = v(outp) - v(outn)
let out_cm = (v(outp) + v(outn)) / 2
meas tran cm_rstb_v find out_cm at=832n
meas tran vh0 find out_d at=1165n
meas tran va1_150 find out_d at=1319.67n
meas tran va1_160 find out_d at=1329.67n
meas tran va1_end find out_d at=2160n
meas tran cm_a1_v find out_cm at=1319.67n
meas tran isup_rsta find i(vsup) at=400n
* Settling error 150 ns into A1 as a share of the A1 step, against the settled value
let error_pct = abs(va1_150 - va1_end) / abs(va1_end - vh0) * 100
let residue_v = va1_160
* Residue error against 2 vin - D Vref, as a share of Vref (0.8 V)
let residue_error_pct = (va1_160 - (2 * 0.3 - 0.8)) / 0.8 * 100
let supply_ua = -isup_rsta * 1e6
echo "residue_tran: H0 holds $&vh0 V, A1 ends at $&va1_160 V, settled $&va1_end V"
echo "error_pct = $&error_pct"
echo "residue_v = $&residue_v"
echo "residue_error_pct = $&residue_error_pct"
echo "supply_ua = $&supply_ua"
.endc
.end
