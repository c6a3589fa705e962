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

## Fix so far

The bottom-plate tab of a core-row unit now stops at its own track and no longer crosses the row's top lines. That takes bsp to sump from 9.23 to 7.68 fF and bsn to sumn from 9.56 to 7.94 fF. The Cs and Cf totals fall alike (bsp to sump and ctp 28.77 fF, bfp to sump and ctp 28.75 fF).

On that layout the hold_charge bench at tt on the extracted cell gives +22.4 mV at A1 (D = -1), +26.6 mV at A8 (D = -1) and +0.18 to -8.3 mV where D is 0, with code 254 against 261. `signoff run signoff/residue_amp.toml` passes DRC, LVS, the extracted gain row and the layout fault, whose patch now follows the moved tab. The offset, trim_sweep and settling benches were not rerun on this layout.

## What is left

The rest comes from the Cf line running beside the Cs bottom plates. A layout in which no summing-node line passes a Cs bottom plate is needed, for example Cs and Cf in rows of their own or a grounded m4 line between each Cs unit and the Cf line.
