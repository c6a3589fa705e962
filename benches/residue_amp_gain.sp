* residue_amp open-loop gain with a bench bias current

* Switch drives for amplify: ctop on, every other switch off
vhi on 0 {vdd}
vlo off 0 0
rctop on ctop 100
rctopb off ctop_b 100
rrsta off rsta 100
rrstab on rsta_b 100
rrstb off rstb 100
rrstbb on rstb_b 100
rchold off chold 100
rcholdb on chold_b 100

* Supplies, references and the 10 uA bias current sunk from ibias
vsup vdd 0 {vdd}
vcm_s vcm_s 0 0.85
rcm vcm_s vcm 10
vclamp_s vclamp_s 0 0.6
rclamp vclamp_s vclamp 1k
ibias ibias 0 10u

* Cs bottom plates on the DAC level: vcm with a small differential AC signal
vdacp vdacp 0 dc 0.85 ac 0.5
vdacn vdacn 0 dc 0.85 ac -0.5
rdacp vdacp bsp 1k
rdacn vdacn bsn 1k

* Cf bottom plates on the output net, trim plates on vcm (mid codes)
rfp outp bfp 1k
rfn outn bfn 1k
rg0p gtp0 vcm 1k
rg1p gtp1 vcm 1k
rg2p gtp2 vcm 1k
rg3p gtp3 vcm 1k
rg4p gtp4 vcm 1k
rg0n gtn0 vcm 1k
rg1n gtn1 vcm 1k
rg2n gtn2 vcm 1k
rg3n gtn3 vcm 1k
rg4n gtn4 vcm 1k
ro0p otp0 vcm 1k
ro1p otp1 vcm 1k
ro2p otp2 vcm 1k
ro3p otp3 vcm 1k
ro0n otn0 vcm 1k
ro1n otn1 vcm 1k
ro2n otn2 vcm 1k
ro3n otn3 vcm 1k

* Comparator load on the outputs
ccmpp outp 0 20f
ccmpn outn 0 20f

* The cell, with its OTA outputs joined to the output net as at the level above
xamp vdd 0 vcm ibias vclamp outp outn outp outn bsp bsn bfp bfn
+ gtp0 gtp1 gtp2 gtp3 gtp4 gtn0 gtn1 gtn2 gtn3 gtn4 otp0 otp1 otp2 otp3 otn0 otn1 otn2 otn3
+ rsta rsta_b rstb rstb_b ctop ctop_b chold chold_b residue_amp

* Operating point. 1 GOhm from each output through a level offset to its summing node holds
* the output at the chosen level, and a common-mode servo through 10 GOhm on the CMFB node
* stands for the charge of the CMFB capacitors. Both act below 1 kHz. The gain is read at 10 Hz
* as the ratio of the differential output to the differential input of the OTA.
vlp levp 0 0
vln levn 0 0
elevp lp outp levp 0 1
elevn ln outn levn 0 1
rdcp lp xamp.sump 1g
rdcn ln xamp.sumn 1g
bservo cmctl 0 v = 0.6 + 20 * ((v(outp) + v(outn)) / 2 - v(vcm))
rservo cmctl xamp.vcmfb 10g

.control
set num_threads = 1
set gain_min = 1000
set gains = ( )
foreach level -0.8 -0.4 0 0.4 0.8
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
  let in_d = v(xamp.sump) - v(xamp.sumn)
  let gain = db(out_d / in_d)
  echo "residue_amp_gain: output $out_level V differential at $out_cm V common mode, gain $&gain dB"
  set gains = ( $gains $&gain )
  if gain < $gain_min
    set gain_min = $&gain
  end
end
* Print the figure only when every level gave a gain
if $#gains = 5
  echo "gain_min_db = $gain_min"
else
  echo "residue_amp_gain: only $#gains of 5 levels gave a gain, no figure"
end
.endc
.end
