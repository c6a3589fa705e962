# Cs bottom plates coupled to the summing nodes in the residue_amp layout

On the extracted residue_amp, the hold_charge bench at tt gave Cf steps of +25.5 mV, +34.5 mV and -34.8 mV across the amplify-to-hold edges with D = -1, -1 and +1, and -0.2 to -7.7 mV where D was 0, growing with the residue. The frame converted -391.41 mV to code 253 against 261. The schematic gives at most 0.09 mV and the right code.

## First suspect, the unmirrored top-plate coupling

The extraction gave 11.74 fF between ctp and sumn against 0.89 fF between ctn and sump. In array rows 10 to 13 the p rows' Cs lines faced the n rows' Cf lines across the gap between rows, while in rows 16 to 19 the facing lines were ctp and ctn. Array row 11 now takes the order ba and row 12 the order ab, so both core groups face ctp to ctn and sumn to sumn.

| Coupling (fF), extracted | Before | After |
|---|---|---|
| ctp to sumn | 11.74 | 1.32 |
| ctn to sump | 0.89 | 1.12 |
| ctp to ctn | 10.99 | 21.22 |
| ctp to sump | 21.49 | 21.49 |
| ctn to sumn | 21.83 | 21.72 |

The hold_charge bench on that layout still gave +26.6, +34.5 and -36.4 mV and code 253, so this coupling was not the cause.

## Cause

Each Cs bottom plate couples about 9 fF directly to its own summing node. The Cf line of a core row runs 0.3 um from the bottom plate of every Cs unit in the row, and each unit's bottom-plate tab crossed it.

| Coupling (fF), extracted | p side | n side |
|---|---|---|
| bsp to sump, bsn to sumn | 9.23 | 9.56 |
| bsp to sumn, bsn to sump | 0.15 | 0.19 |
| bfp to ctp, bfn to ctn | 8.92 | 8.96 |

In the amplify phase the Cs top plate sits on the summing node, so this coupling only adds to Cs, and the Cs to Cf ratio holds. At the amplify-to-hold edge the Cs top plate leaves the summing node for vcm and the Cs bottom plate moves from the DAC level to the output. Its coupling to the summing node stays, so about 4% of Cs carries that step onto Cf. The step of the bottom plate is D times half the reference plus the residue, which gives the steps above.

A copy of the extracted deck with the four C lines between bsp, bsn and sump, sumn removed, run with ngspice on the same bench, gave steps of +0.44 to +0.83 mV at every edge. Its code of 257 is not a figure of merit, because the copy also takes 4% out of Cs in the amplify phase.

## First fix, the tab

The bottom-plate tab of a core-row unit now stops at its own track and no longer crosses the row's top lines. That took bsp to sump from 9.23 to 7.68 fF and bsn to sumn from 9.56 to 7.94 fF. On that layout the hold_charge bench at tt on the extracted cell gave +22.4 mV at A1 (D = -1), +26.6 mV at A8 (D = -1) and +0.18 to -8.3 mV where D was 0, with code 254 against 261. The rest came from the Cf line running beside the Cs bottom plates.

## Fix

Cs and Cf now lie in rows of their own. A Cs row holds 14 Cs units of one side, and both of its top lines carry that side's Cs top plate. A Cf row holds 14 Cf units of one side and, in two rows, the bridges, under two summing-node lines. The units of a row strap to its two lines in turn.

The CMFB rows stand between the Cf rows and the Cs rows, so that no Cs row meets a Cf row. A grounded m4 line runs between every core row and its neighbours, tied to the corridor's outer shields. From the bottom, the rows between the n-side offset-trim rows and the p-side ones are as follows.

| Array row | Contents |
|---|---|
| 10 | p-side Cf |
| 11 | n-side Cf and the n-side bridges |
| 12 | CMFB |
| 13 | p-side Cs |
| 14, 15 | n-side Cs |
| 16 | p-side Cs |
| 17 | CMFB |
| 18 | n-side Cf |
| 19 | p-side Cf and the p-side bridges |

Each kind of unit on each side fills two rows placed symmetrically about the middle of the array, so Cs and Cf of both sides still share one centroid. The trim rows and the bridges keep their places.

A first try put the Cs rows next to Cf rows with the shield lines between them, in the order p n n p. It gave bsp to sump 0.11 fF and bsn to sumn 0.33 fF, because each n-side Cs row faced an n-side Cf row through its shield while no p-side Cs row faced a p-side Cf row. The hold_charge bench at tt on it gave steps of -0.09 to +0.81 mV that still followed D, and code 260. What counts is the difference between a Cs bottom plate's coupling to its own summing node and to the other one, and only rows that never meet a Cf row make that difference vanish.

| Coupling (fF), extracted | ec4bcec | Now |
|---|---|---|
| bsp to sump | 7.68 | 0.105 |
| bsn to sumn | 7.94 | 0.106 |
| bsp to sumn | | 0.109 |
| bsn to sump | | 0.106 |
| bfp to ctp | 8.9 | 0.055 |
| bfn to ctn | | 0.049 |
| bsp to ctp | | 27.91 |
| bsn to ctn | | 28.12 |
| bfp to sump | | 28.53 |
| bfn to sumn | | 28.50 |
| ctp to sump | 21.49 | 7.18 |
| ctn to sumn | 21.72 | 7.06 |
| ctp to ctn | 21.22 | 0.40 |

The figures of the "Now" column come from `signoff extract signoff/residue_amp.toml residue_amp` on the committed script. The wiring of the Cs units is now 0.57 fF (p side) and 0.32 fF (n side) lighter than that of the Cf units, about 0.2% and 0.1% of Cs.

## Results

On the new layout the hold_charge bench at tt on the extracted cell gives steps of +0.35 to +0.54 mV at every edge, with no trend in D, and code 260 against 261. The schematic gives at most 0.09 mV and the right code. `signoff run signoff/residue_amp.toml` passes DRC, LVS, the extracted gain rows (80.9 dB at tt, 81.5 dB at ss_cold, 77.5 dB at ff_hot) and the layout fault.

| Edge | D | Cf step (mV), extracted |
|---|---|---|
| A1 | -1 | +0.45 |
| A2 | 0 | +0.46 |
| A3 | 0 | +0.46 |
| A4 | 0 | +0.54 |
| A5 | 0 | +0.46 |
| A6 | +1 | +0.43 |
| A7 | -1 | +0.44 |
| A8 | 0 | +0.35 |

The run is `signoff sim` of the hold_charge bench at tt on a copy of `signoff/cyclic_adc.toml` under build/ with residue_amp's `layout` key, and took 245 CPU seconds (user and system).

## What is left

The step of about +0.45 mV is the same at every edge, so it comes from a net that steps by the same amount at each amplify-to-hold edge and couples unequally to the two summing nodes, not from the array. The clocks of the switch row are the first suspects. ctop and ctop_b each couple 0.07 to 0.08 fF more to sumn than to sump, rsta_b and rstb_b 0.23 and 0.28 fF more to sump, and 0.1 fF across a full clock swing moves Cf by about 0.6 mV. The switch row is not mirrored (`doc/notes/residue_amp_clock_offset.md`). The same step was there before this change, since a copy of the old extracted deck without the bottom-plate couplings gave +0.44 to +0.83 mV.

The new array also moves the gain trim. The extracted trim sweep at tt (`signoff sim` of trim_sweep on the same copy, 46 CPU seconds) gives a largest step of 0.04037% against at most 0.0395%, a range of 0.6237% and a gain at mid code of 1.9969, against 0.03937%, 0.6081% and 1.9994 before. Step and range both grew by about 2.5%, so the bridged gain unit now weighs about 2.5% more against Cf. The bridge node's couplings on the old and the new array have not yet been compared. The offset bench was not rerun on the new array.

## Since

The mirrored switch and OTA rows, the balanced main channel and the bridge-node resets in the top row took the extracted steps at tt to -0.030 to +0.007 mV with the right code, and the gain trim back to a largest step of 0.03905% (`doc/notes/residue_amp_clock_balance.md`).
