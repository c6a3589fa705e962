# Uneven gain-trim steps on the drawn cell

## What was seen

With residue_amp's extracted netlist in place of its schematic, the AC trim sweep gave a largest gain step of 0.04001% at tt, against a limit of 0.040%. The largest step lay between codes 0 and 1, and the steps alternated from code to code, where the schematic's steps fall smoothly. Codes 7 to 8 and 23 to 24, where bit 3 turns on, gave the smallest steps.

| Step at tt (%) | 0 to 1 | 1 to 2 | 2 to 3 | 7 to 8 | 15 to 16 | 23 to 24 | 30 to 31 |
|---|---|---|---|---|---|---|---|
| Schematic | 0.03969 | 0.03963 | 0.03956 | 0.03925 | 0.03877 | 0.03829 | 0.03788 |
| Extracted, before | 0.04001 | 0.03908 | 0.03989 | 0.03771 | 0.03831 | 0.03680 | 0.03820 |
| Extracted, after | 0.03941 | 0.03937 | 0.03929 | 0.03893 | 0.03858 | 0.03799 | 0.03763 |

You can read each bit's weight from the 32 gains that the sweep prints. 1/(G - 1) is a constant plus one weight for each bit that is set, so a least-squares fit over the codes gives the five weights. This fit was made by hand for this note and is not part of the bench. Divided by its unit count and by the mean unit, each weight should be 1.

| Bit weight per unit, relative to the mean | Bit 0 | Bit 1 | Bit 2 | Bit 3 | Bit 4 |
|---|---|---|---|---|---|
| Schematic, tt | 1.0001 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| Extracted before, tt | 1.0121 | 1.0011 | 1.0014 | 0.9980 | 0.9997 |
| Extracted before, ff_hot | 1.0151 | 1.0013 | 1.0017 | 0.9976 | 0.9997 |
| Extracted after, tt | 1.0002 | 1.0004 | 0.9997 | 0.9999 | 1.0001 |
| Extracted after, ff_hot | 1.0002 | 1.0004 | 0.9997 | 0.9998 | 1.0001 |

## Cause

Each bit's weight is its units plus the wiring between its bottom-plate net and the bridge node. A wiring part that comes once for each track, rather than once for each unit, weighs most on the single-unit bit. Trial copies of the layout script, in which each bit track of the gain rows was cut from its port trunk and labelled, gave each track's coupling to its bridge node from `signoff extract`.

- The bit groups were filled from the centre of their block, on both sides of the corridor. Every track of a unit left of the corridor crossed it to the port trunks at the right side of the array, and so passed under the bridge-node trunk, the offset-bridge trunk and the top-plate lines that crossed the corridor. Bit 0's single unit lay left of the corridor.
- The bridge-node trunk runs down the corridor's edge, about 2.5 um from the bottom plates of the array column beside it. A bit unit in that column, column 8 on the n side and column 9 on the p side, took about 0.12 fF more from its bridge node than one elsewhere, against about 10.3 fF for a unit with its wiring.
- A dummy unit beside a bit unit, at a row's end, took about 0.04 fF from it, which left bit 4 light.

On the n side, bit 0 coupled 1.16 fF to gbn against 1.04 fF for each unit of bit 4. These figures come from `make layout-loads` (the coupling between gtn0 and gbn in `build/extracted/residue_amp.spice`).

## Fix

The layout script now keeps the gain bits to columns 10 to 16, right of the corridor on the side of the port trunks (`gain_bit_columns`). No bit track crosses the corridor, and no bit unit stands beside a bridge-node trunk. The bits are still filled from the centre of their columns, the single unit first, so every group has the same centroid. The shunt fills outward from the same centre, so the dummies lie at the far left of the block and every bit unit has gain units on all sides.

Two changes lower the bridge node's own wiring, which sets the size of the bridged unit. Only the gain row nearest the core takes its top line across the corridor, and the other rows' lines on the far side join a bar over the straps of the shunt column beside the corridor. In the two core rows that hold the bridges, the bridge's track lies at the edge of the row's stack beside the vss track, instead of beside a Cs or Cf bottom-plate track.

| Coupling to the bridge node (fF per unit) | Bit 0 | Bit 1 | Bit 2 | Bit 3 | Bit 4 |
|---|---|---|---|---|---|
| gtp, before | 1.057 | 1.066 | 1.060 | 1.051 | 1.041 |
| gtn, before | 1.156 | 1.075 | 1.069 | 1.037 | 1.040 |
| gtp and gtn, after | 0.970 | 0.973 | 0.966 | 0.967 | 0.954 |

Bit 4's lower figure is made up by 0.18 fF between gtp4 and the offset bridge node obp, in the gain row beside the p-side offset block, so that the fitted weights agree. The bridge nodes now carry 134.5 fF (gbp) and 140.7 fF (gbn) of wiring, against 145.4 fF and 153.2 fF before. The bit tracks are shorter, and the gain-trim nets load the outputs less: gtn4 carries 88.0 fF against 143.9 fF before, and gtn0 30.2 fF against 42.5 fF.

## Result

The figures come from `signoff sim` of the trim_sweep bench at each corner on a copy of `signoff/cyclic_adc.toml` whose residue_amp cell has `layout = "build/layout/residue_amp.gds"`, so on the extracted cell. The schematic figure at tt is the same command with `--schematic`.

| Corner | Largest step, before | Largest step, after | Range, before | Range, after | Gain at mid code, after | CPU time, after |
|---|---|---|---|---|---|---|
| tt | 0.04001% | 0.03941% | 0.6107% | 0.6085% | 1.9999 | 48 s |
| ss_cold | 0.03995% | 0.03948% | 0.6112% | 0.6096% | 1.9999 | 40 s |
| ss_hot | 0.03995% | 0.03948% | 0.6112% | 0.6096% | 1.9999 | 170 s |
| ff_hot | 0.04007% | 0.03930% | 0.6101% | 0.6069% | 1.9998 | 46 s |
| tt, schematic | 0.03969% | | 0.6128% | | 1.9998 | 40 s |

The limits are at most 0.040% for the step and at least 0.6% for the range. The fitted bridged unit is 3.85e-4 of Cf at tt (1/(G - 1) moves by 7.70e-4 for each unit that changes sides), 0.7% below the schematic's and 0.3% below the layout's before this change. At ff_hot it is 0.3% smaller than at tt. The offset trim did not move: offset_step_lsb is -0.2139 at tt against -0.2134 before. The ss_hot runs took three to four times the CPU time of the other corners, before and after the change.

The loop bench on the extracted cell (`signoff sim` of the loop bench on the same copy) gives a little more phase margin than before, because the outputs carry less of the trim nets' wiring.

| Figure | ff_hot before | ff_hot after | ss_cold before | ss_cold after | Limit |
|---|---|---|---|---|---|
| pm_amp_deg | 73.8 | 75.2 | 81.5 | 83.4 | at least 60 |
| pm_hold_deg | 63.0 | 64.7 | 70.8 | 72.9 | at least 60 |
| pm_reset_deg | 74.9 | 75.0 | 79.7 | 79.7 | at least 60 |
| pm_cm_deg | 117.7 | 117.8 | 131.6 | 131.8 | at least 45 |
| cm_reset_margin_db | 21.9 | 21.9 | 20.8 | 20.7 | at least 6 |

`signoff run signoff/residue_amp.toml` passes DRC (KLayout and Magic), LVS and the planted CMFB fault on the new cell, whose area is unchanged at 77,945 um2. The offset-trim rows keep their old arrangement, with bits on both sides of the corridor.
