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

The third cause is the static load on the summing nodes. When Cs leaves the summing node at the hold edge, the summing nodes move in common mode, and a difference in their capacitance to the supplies turns that into charge across Cf. It is still open, see below.

## Fix

The script now draws each n half as the mirror image of its p half about the corridor's axis.

| Change | Why |
|---|---|
| The n half of the switch row and of the OTA row is laid like the p half and drawn mirrored, link columns and straps in reverse order | each clock, gate and body link faces the same neighbours on both sides |
| sumn, ctn, ctp, sump form one stack of tracks, and every link or trunk to one of them runs across the whole stack | every link beside or across them meets each twin over the same length |
| Each track of that stack, of outn and outp and of every clock spans its connections and their mirror images | a clock link crosses the same tracks on both sides |
| The vss links of the OTA row run up to the summing-node tracks, and those of the switch row down to the lowest clock track | they screen the input pair's gate links from the clock links |
| rsta and rsta_b take the two middle slots of the corridor | they lay beside outp and outn and nearer one summing-node trunk |
| A vss shield track lies between the clock tracks and the output tracks, and a vss cover track over the stack | no clock track lies beside an output track, and the stack has vss on both sides |
| Each gain bridge stands at the end of its Cf row on the side of its trunk | the gbp track no longer crosses the corridor |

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
| rsta | +5.674 | +0.303 |
| rsta_b | -4.983 | 0.000 |
| rstb | -0.409 | -0.422 |
| ctop | -0.013 | 0.000 |
| ctop_b | -1.293 | 0.000 |
| chold_b | -0.315 | 0.000 |

## Results

| Layout | Cf steps, hold_charge at tt, extracted | Code | CPU s |
|---|---|---|---|
| c2b41f4, rerun | +0.35 to +0.54 mV | 260 | 170 |
| Rows mirrored, clocks balanced to the summing nodes | +0.34 to +1.35 mV | 261 | 212 |
| The same with the summing-node stack | +0.59 to +1.08 mV | 261 | 190 |
| The same with the shield track | -0.12 to -0.18 mV | 261 | 259 |
| The same with the cover track | -0.12 to -0.18 mV | 261 | 259 |

Each run is `signoff sim` of hold_charge at tt on a copy of `signoff/cyclic_adc.toml` under build/ that gives residue_amp its `layout` key. The CPU time is user and system time. `signoff run signoff/residue_amp.toml` passes DRC, LVS, the extracted gain row and the layout fault on the final layout.

## What is left

The steps of -0.12 to -0.18 mV still miss the 0.05 mV row and the 0.1 mV aim. The copies of the deck put about half of them on the summing nodes' capacitance to vss and vcm and the rest on their other static couplings. On the final layout sumn carries 2.6 fF more than sump. Of that, 2.2 fF is to vss, and 2.0 fF comes from the n-side bridge nodes, whose tracks lie in the main channel under every n-side summing-node link, while the p-side bridge nodes run in the top channel. Moving the n-side bridge-node resets to the top row, as the mirror of the p-side ones, is the next step. Locating the vss difference needs a split extraction like the one used here for the clocks.

rsta and rstb still couple 0.30 fF and 0.42 fF unequally to the two outputs, through the far row and the second channel, which are not mirrored.
