# Clock and output balance in the residue_amp layout

On the extracted residue_amp of c2b41f4, the hold_charge bench at tt gave Cf steps of +0.35 to +0.54 mV at every amplify-to-hold edge, with no trend in D, and code 260 against 261. The schematic gives at most 0.09 mV and the right code. The switch row was drawn with every device alike on both sides, so no clock link faced the same neighbours on the two sides.

## Cause

A step that is the same at every edge comes from a node that swings by the same amount at every edge and couples unequally to the two sides. At the amplify-to-hold edge ctop falls, ctop_b rises, then chold rises and chold_b falls. While ctop still conducts, any charge that reaches a summing node or an output passes partly onto Cs and stays there.

Three kinds of asymmetry were found, one behind the other. Each was confirmed by a copy of the extracted deck in which the suspect capacitors were set to the mean of their mirrored pairs (for example sump to X and sumn to X, or outp to X and outn to X), run to the end of A2 with ngspice.

| Copy of the extracted deck, steps at A1 and A2 (mV) | Before the change | With the couplings set to their mean |
|---|---|---|
| Every capacitor of the cell | +0.90, +0.85 | -0.01, +0.00 |
| Every capacitor of sump, sumn, ctp and ctn | +0.90, +0.85 | +0.97, +0.88 |
| Every capacitor of outp, outn, bsp, bsn, bfp and bfn | +0.90, +0.85 | -0.03, -0.01 |
| After the shield track, every capacitor of sump, sumn, ctp, ctn | -0.17, -0.13 | -0.01, +0.01 |
| After the shield track, their capacitors to vss, vcm and vdd only | -0.17, -0.13 | -0.08, -0.06 |

The first cause is the clocks' coupling to the summing nodes. The n half of the switch row was the p half shifted, not mirrored, so each clock link had other neighbours on each side. Stacked channel tracks made the n-side summing-node links 1.3 um longer, and the sumn track ended before the right-hand clock links. The input pair's outer gate links, both on sump, saw rstb_b 2.4 um away through an empty column on the left and through a vss link on the right.

The second cause, hidden under the first, is the outputs. The ctop_b track lay next to the outn track over the whole channel, so ctop_b coupled 7.4 fF more to outn than to outp once the tracks ran their full mirrored length. Before the change the corridor also put rsta beside outp and rsta_b beside outn, 5.7 fF and 5.0 fF apart.

The third cause is the static load on the summing nodes. When Cs leaves the summing node at the hold edge, the summing nodes move in common mode, and a difference in their capacitance to the supplies and the bridge nodes turns that into charge across Cf. The n-side bridge-node resets stood in the switch row, so the gbn and obn tracks lay in the main channel under every n-side summing-node link, while the p-side bridge nodes ran in the top channel. The outer corridor shields reached down to the vss track beside the sumn gate links of the input pair. Together they put up to 2.6 fF more static load on sumn than on sump, about 0.1 mV of step per fF.

## Fix

The script now draws each n half as the mirror image of its p half about the corridor's axis.

| Change | Why |
|---|---|
| The n half of the switch row and of the OTA row is laid like the p half and drawn mirrored, link columns and straps in reverse order | each clock, gate and body link faces the same neighbours on both sides |
| sumn, ctn, ctp, sump form one stack of tracks, and every link or trunk to one of them runs across the whole stack | every link beside or across them meets each twin over the same length |
| Each track of that stack, of outn and outp and of every clock spans its connections and their mirror images | a clock link crosses the same tracks on both sides |
| The vss links of the OTA row run up to the summing-node tracks, and those of the switch row down to the lowest clock track | they screen the input pair's gate links from the clock links |
| rsta and rsta_b flank the vcmfb trunk in the middle of the corridor | they lay beside outp and outn and nearer one summing-node trunk, and beside vcmfb their edges cancel |
| The output tracks lie between two vss tracks, shield under them and guard over them, then come vcmfb and vss | no clock track lies beside an output track or beside vcmfb |
| A vss cover track lies over the summing-node stack | the stack has vss on both sides |
| The reset switches of gbn and obn join those of gbp and obp in the top row, mirrored, and all four bridge-node tracks lie in the top channel | no bridge-node track lies under the summing-node links of one side |
| The outer corridor shields start at the cover track, and the inner ones tie the shield and cover tracks to vss | no shield runs beside the sumn gate links |
| Each gain bridge stands beside the corridor on the side of its trunk (`gain_bridge_inset`) | the bridges mirror each other, and the bridge track sets the trim step, see below |

The couplings come from `signoff extract signoff/residue_amp.toml residue_amp`. The first columns give the summing node of each side less the other, and the last ones the Cs top plate.

| Clock, sump less sumn and ctp less ctn (fF) | c2b41f4, sum | Now, sum | c2b41f4, top plate | Now, top plate |
|---|---|---|---|---|
| rsta | -0.103 | -0.002 | +0.066 | 0.000 |
| rsta_b | +0.225 | -0.002 | -0.081 | 0.000 |
| rstb | +0.057 | -0.002 | +0.004 | 0.000 |
| rstb_b | +0.279 | -0.001 | -0.058 | 0.000 |
| ctop | -0.065 | -0.002 | +0.003 | 0.000 |
| ctop_b | -0.080 | -0.002 | +0.062 | 0.000 |
| chold | +0.023 | -0.002 | -0.080 | 0.000 |
| chold_b | -0.002 | -0.002 | -0.046 | +0.001 |

| Clock, outp less outn (fF), the OTA output ports included | c2b41f4 | Now |
|---|---|---|
| rsta | +5.674 | +0.529 |
| rsta_b | -4.983 | 0.000 |
| rstb | -0.409 | -0.422 |
| ctop | -0.013 | 0.000 |
| ctop_b | -1.293 | 0.000 |
| chold_b | -0.315 | 0.000 |

| Static load of the summing nodes, sump less sumn (fF) | c2b41f4 | Now |
|---|---|---|
| All partners | +2.14 | +1.06 |
| vcm | +3.36 | +0.13 |
| vss | -0.79 | -0.43 |
| bridge nodes gbp, gbn, obp, obn | -0.97 | +0.23 |

## Results

| Layout | Cf steps, hold_charge at tt, extracted | Code | CPU s |
|---|---|---|---|
| c2b41f4, rerun | +0.35 to +0.54 mV | 260 | 170 |
| Rows mirrored, clocks balanced to the summing nodes | +0.34 to +1.35 mV | 261 | 212 |
| The same with the summing-node stack | +0.59 to +1.08 mV | 261 | 190 |
| The same with the shield track | -0.12 to -0.18 mV | 261 | 259 |
| The same with the cover track | -0.12 to -0.18 mV | 261 | 259 |
| The same with the gain bridges at the outer ends, mirrored | -0.20 to -0.27 mV | 261 | 280 |
| The same with the bridge-node resets in the top row and the outer shields shortened | -0.06 to -0.11 mV | 261 | 272 |
| The same with the gain bridges beside the corridor and `cross_length` 54 um | -0.009 to -0.060 mV | 261 | 258 |
| Final, vcmfb between the guard and vss tracks and between rsta and rsta_b | -0.030 to +0.007 mV | 261 | 228 |

| Edge | D | Cf step (mV), final layout, extracted, tt |
|---|---|---|
| A1 | -1 | +0.007 |
| A2 | 0 | +0.005 |
| A3 | 0 | -0.003 |
| A4 | 0 | -0.004 |
| A5 | 0 | -0.001 |
| A6 | +1 | -0.015 |
| A7 | -1 | -0.017 |
| A8 | +1 | -0.030 |

Each run is `signoff sim` of hold_charge at tt on a copy of `signoff/cyclic_adc.toml` under build/ that gives residue_amp its `layout` key. The CPU time is user and system time. The worst step of 0.030 mV meets the row's 0.05 mV, which the schematic misses with 0.088 mV in the CI run (`doc/notes/hold_charge_split.md`).

| Final layout, extracted | tt | ss_hot | ff_hot |
|---|---|---|---|
| Largest Cf step (mV) | 0.030 | 0.143 | 0.031 |
| Code (261 ideal) | 261 | 261 | 261 |
| CPU s | 228 | 248 | 240 |

At ss_hot the steps follow D, +0.12 to +0.14 mV where D is +1 and -0.14 mV where D is -1, with -0.04 to -0.12 mV where D is 0, like the schematic's ctop charge split (`doc/notes/hold_charge_split.md`) but twice its 0.061 mV.

In a first cut of the shield track, the vcmfb track lay beside ctop_b and its corridor trunk beside rsta, 6.9 fF and 5.5 fF, against 1.5 fF or less on c2b41f4. vcmfb holds the output common mode through the CMFB capacitors, so the last change moved it.

At ss_cold the first amplify phase does not settle on the extracted cell, with the old layout and with the new one. The summing nodes stand at 1.1 to 1.2 V instead of about 0.85 V, the Cf voltage still drifts by 2 mV in the last 12 ns of A1, and the frame gives code 201 against 261 on both. The later edges give +0.21 to +0.32 mV on c2b41f4 and -0.06 to +0.07 mV on the final layout. The two runs took 223 and 237 CPU s.

On the same copy, the offset bench at tt with no mismatch (`offset --corner tt --samples 0`, 88 CPU s) gives -0.093 mV held after H0 and -0.137 mV on r1 on the final layout, against -0.85 mV and -1.29 mV on 425a27e. Its output common-mode error is -22.0 mV, against 14.9 mV on 425a27e and +10.6 mV before the vcmfb change, because rsta_b now couples 0.74 fF more than rsta to vcmfb.

## Gain trim

On c2b41f4 the extracted trim sweep at tt gave a largest step of 0.04037%, a range of 0.6237% and a gain at mid code of 1.9969. Against the array before bf57cbc, the bridge nodes had 1.3 to 2.3 fF less capacitance to vss and 0.3 to 0.4 fF more to their summing nodes, which made the bridged gain unit about 2.5% heavier. Moving the n-side bridge-node resets to the top row lengthened the gbn trunk and lightened the n-side summing-node coupling, and the step fell to 0.0384% with a range of 0.594%. The track from each gain bridge to its corridor trunk runs under its Cf row and adds capacitance to vss, so `gain_bridge_inset` sets the bridge's column. At 7, beside the corridor, the bridge track is shortest and the step largest. `cross_length` went from 46 to 54 um to bring the gain at mid code back into its window.

| Trim sweep, extracted | tt | ss_cold | ss_hot | ff_hot | Aim |
|---|---|---|---|---|---|
| Largest step (%) | 0.03905 | 0.03916 | 0.03916 | 0.03974 | at most 0.0395 |
| Range (%) | 0.6033 | 0.6050 | 0.6052 | 0.6020 | at least 0.606 (row 0.6) |
| Gain at mid code | 1.9992 | 1.9993 | 1.9993 | 1.9990 | 1.9988 to 2.0008 |
| CPU s | 42 | 32 | 88 | 96 | |

At tt and ss_cold the steps fall smoothly from code 0 to code 31, from 0.03905% to 0.03730% at tt, with rises of at most 0.00003% where the four-unit bit turns on, as before. At ss_hot and ff_hot the operating points of 20 and 19 codes needed gmin stepping after dynamic gmin stepping failed, and the steps scatter by up to 0.002% about the same slope, 0.03629% to 0.03974% at ff_hot. On the layout before the vcmfb change, whose netlist differs only in its capacitors, the same sweep gave smooth steps at every corner with a largest step of 0.03890% at ff_hot and 0.03916% at ss_cold and ss_hot. Each figure comes from `signoff sim` of trim_sweep on the same copy. The range meets the 0.6% row but misses the project's 0.606% aim by 0.1% to 0.7%.

`signoff run signoff/residue_amp.toml` passes DRC, LVS, the extracted gain row (80.9 dB at tt, 81.5 dB at ss_cold, 77.5 dB at ff_hot) and the layout fault on the final layout, and took 41 CPU s.

## Settling

The settling bench at ss_hot on the same copy (`settling --corner ss_hot`) gives an error of 0.0609% on the final layout against the 0.05% row. The same bench today gives 0.0479% on c2b41f4 and 0.0625% on the layout before the vcmfb change, so the growth comes from the earlier steps, not from the last one. Each run took about 90 CPU s.

| Wiring load (fF), extracted | c2b41f4 | Now |
|---|---|---|
| sump, sumn | 141.1, 138.9 | 159.4, 158.3 |
| ctp, ctn | 105.3, 106.9 | 122.1, 121.4 |
| outp, outn | 100.6, 100.3 | 116.4, 116.3 |

The longer mirrored tracks, the links that cross the whole summing-node stack and the vss tracks and links that screen them add 16 to 18 fF to each of these nets. The lower feedback factor and the heavier outputs are the first suspects.

## What is left

The range of the gain trim misses the 0.606% aim at every corner and meets the 0.6% row by 0.002% at ff_hot. The scatter of the steps at ss_hot and ff_hot comes from the trim sweep's operating points, which need gmin stepping there, and takes the largest step at ff_hot over the aim. The bridge inset has no column left, so a further gain would need a lighter bridge-node trunk. The gbn trunk now runs the whole height of the array to the top channel, and the n-side bridge node carries 12 fF more than the p-side one.

rsta and rstb still couple 0.53 fF and 0.42 fF unequally to the two outputs, through the far row and the second channel, which are not mirrored.

The first amplify phase at ss_cold does not settle on the extracted cell, as on c2b41f4, which the converter's start-up on the extracted cell needs looked at.

The settling at ss_hot misses its row by 0.011%, which needs the wiring above trimmed back, for example shorter spans where no clock link crosses and narrower cover and guard tracks.

The output common-mode error with no mismatch grew to -22.0 mV at tt. Balancing rsta against rsta_b at vcmfb, which now differ by 0.74 fF, is the next step there.
