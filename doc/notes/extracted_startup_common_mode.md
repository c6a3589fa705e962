# Start-up of the drawn core at ss_hot and ss_cold

With residue_amp's extracted netlist, the start-up bench gave 10.75 us at ss_hot and 10.41 us at ss_cold against the 8 us row, where the schematic gives 2.41 us and 6.75 us with the same bias (runs of `signoff sim` of startup at the named corners, with and without `--schematic`, on this commit's netlists).

## What the runs show

The bench judges the output common mode against vcm at the end of each of the 27 amplify phases of three frames, within 25 mV. The first frame follows the long RST-a of the reset, and from the second frame on the switched common-mode feedback sits at its periodic state, with the first amplify phase of each frame a few millivolts further off.

| Run | First frame | Second frame | Third frame |
|---|---|---|---|
| ss_hot, schematic | -3 to 0 mV | -22 mV, then -17 to -18 mV | -22 mV, then -17 mV |
| ss_hot, extracted | -7 to -1 mV | -26 mV, then -18 to -20 mV | -26 mV, then -18 to -19 mV |
| ss_cold, schematic | +48 to +53 mV | -25 mV, then -20 to -21 mV | -22 mV, then -18 to -19 mV |
| ss_cold, extracted | +57 to +61 mV | -37 mV, then -27 to -29 mV | -5 mV, then -2 mV |

At ss_hot the periodic common mode stands about 18 mV below vcm on both netlists, and the drawn cell adds 2 to 4 mV, so the first amplify phase of each later frame leaves the 25 mV window. At ss_cold the first frame starts far above vcm on both, and the drawn cell's second frame overshoots below the window.

## Cause and state

The periodic level is the one that the reset_common_mode row judges: the output common mode rests on the replica in the bias cell and on the charge that the CMFB switches leave on vcmfb, and on the drawn cell rsta_b couples 0.74 fF more than rsta to vcmfb (doc/notes/residue_amp_clock_balance.md). The row is listed in `signoff/pending` under cyclic_adc:spec:startup until that level is centred, which is also what reset_common_mode needs (doc/notes/replica_finger_width.md).

## Fix

The level was centred by a fourth attempt on the reset common mode (doc/notes/reset_offset_common_mode.md). The replica now feeds its load about 4.4% less current, and a switch joins the first-stage outputs in RST-a. With it the start-up bench gives 2.41 us at tt, ss_hot and ff_hot and 6.41 us at ss_cold on the extracted netlist (`signoff sim` of startup at each corner).
