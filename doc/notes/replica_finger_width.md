# Mirror and replica ratios that moved with the corner

The tail mirror (diode 3.9 um, one finger, against 42 um in six fingers of 7 um), the replica of the output stage in the bias cell and the first-stage loads used different finger widths, which the kit's models put in different size bins. Their current ratios then differed from the width ratios by several percent, differently at each corner, and the clamp level from the replica no longer matched the output stage. The extracted core settled with its output common mode 74 mV above vcm at ss_cold, and the settling bench missed there.

Every mirror pair and every replica device now uses the finger width of the device it copies: the tail diode is one 7 um finger at 10 uA, the replica load one 9.83 um finger at a third of a load, the replica driver two 12 um fingers and the replica sink one 6 um finger. The common mode still sits 16 to 31 mV above vcm in the offset bench's first frame on the extracted core, so this was not the whole cause, and the reset common-mode row stays pending.

## Third attempt

A probe of the offset bench at tt with no mismatch (a scratch copy of 357827d that also printed vcmfb and vclamp) shows where the 16.5 mV comes from. During RST-a the ties hold the output common mode within 2.4 mV of vcm while the clamp holds vcmfb at vclamp. After the clamp opens, vcmfb settles about 7.3 mV below vclamp, where the output-stage sinks carry the drivers' current, and the sense capacitors carry that step to the outputs about 2.2 times larger, because they face the sinks' gates as a divider. The replica in the bias cell therefore sets vclamp about 7 mV too high at tt.

The replica sink MRS was lengthened and shortened in the same copy, with `signoff sim signoff/cyclic_adc.toml offset --corner tt`.

| MRS length | Common mode at the end of A1, no mismatch | Over the mismatch samples |
|---|---|---|
| 1.5 um (run CI of the README) | -16.5 mV | mean +0.3 mV, sigma 17.7 mV, -38.1 to +36.4 mV over 30 |
| 1.62 um | -40.9 mV | not run |
| 1.4 um | +3.1 mV | mean +18.8 mV, sigma 17.4 mV, -17.7 to +48.4 mV over the 24 samples that had finished when the run was stopped |

Centring the nominal figure does not help, because with the kit's mismatch models switched on the mean moves by about 17 mV, and the spread of 17.5 mV sigma alone puts the worst of 30 samples near 37 mV. The row needs a common-mode level that does not rest on the replica's match to the output stage, for example a common-mode loop that settles the outputs against vcm during RST-a, or larger sink and driver devices with a smaller divider at vcmfb. The loop rows were run with the 1.4 um sink at tt, ss_cold and ff_hot and stayed met (common-mode phase margin 118.8 degrees or more, reset margin 15.5 dB or more). MRS stays at 1.5 um, and the row stays in `signoff/pending` with the figure of run CI.

## Fourth attempt

A probe found that the OTA's own offset, amplified open loop in RST-a, set most of the spread and the shift of the mean. A switch across the first-stage outputs in RST-a, larger bias mirrors and a replica current 4.4% lower now meet the row with 22.6 mV over the 30 samples on the extracted netlist (doc/notes/reset_offset_common_mode.md).
