# Offset from the S1 clock in the residue_amp layout

With no mismatch, the offset bench at tt gave 8.15 mV on the held output after H0 and 16.92 mV on the first residue on the extracted residue_amp, against 0.0 mV on the schematic. That is about 8 mV referred to the input, beyond the offset trim's range.

## Cause

The switch row and the OTA row both link into the main channel, on alternate 0.8 um columns. The outer input devices MM1 (gate sump) stood so that each of their gate links to the sump track ran 0.8 um beside the gate link of an S1 switch to the rstb track, over 15.6 um on each side. Both S1 gate links therefore lay beside sump and none beside sumn. The extraction gave 3.84 fF from rstb to sump against 1.01 fF to sumn. When S1 opens at the end of RST-b, rstb falls by the supply and puts that much more charge on sump than on sumn, and H0 carries the difference to the output.

A copy of the extracted deck with only the rstb couplings of sump and sumn set to their mean gave -0.66 mV held and -0.79 mV on r1. Setting the vcmfb couplings to their mean instead moved the figures by only 0.25 mV, although vcmfb couples 8.1 fF to sump and 0.5 fF to sumn.

## Fix

Two 4.8 um gaps in the OTA row, between MM2 and MM1 on each side, move the MM1 instances from 20.8 um to 25.6 um from the axis. Their gate links now run beside a summing-node link of the switch row and an empty column. MM2 stays where it was, so the input pair keeps its common centroid.

| Coupling (fF), extracted | Before | After |
|---|---|---|
| rstb to sump and ctp | 3.91 | 1.14 |
| rstb to sumn and ctn | 1.07 | 1.08 |
| rstb_b to sump and ctp | 1.02 | 1.38 |
| rstb_b to sumn and ctn | 1.15 | 1.15 |
| outp to sump and ctp, less outn to them | 0.09 | 0.38 |
| outn to sumn and ctn, less outp to them | 0.27 | 0.27 |

## Result

| Figure at tt | Schematic | Extracted before | Extracted after | Aim or limit |
|---|---|---|---|---|
| held_mv | 0.0 | 8.15 | -0.85 | within 0.3 |
| residue_mv | 0.0 | 16.92 | -1.29 | within 0.3 |
| cm_error_mv | 16.5 | 20.6 | 14.9 | at most 25 |
| gain_step_max_pct | 0.03969 | 0.03941 | 0.03937 | at most 0.0395 |
| gain_range_pct | 0.6128 | 0.6085 | 0.6081 | at least 0.606 |
| gain_mid | 1.9998 | 1.9999 | 1.9994 | 1.9988 to 2.0008 |

The offset figures come from `signoff sim signoff/cyclic_adc.toml offset --corner tt --samples 0`, and the trim figures from the trim_sweep bench at tt, both on the extracted cell. The schematic figures are those the task brief and the earlier note gave, not rerun here. DRC, LVS, the extracted gain row and the layout fault pass in `signoff run signoff/residue_amp.toml`. The settling bench at ss_hot on the extracted cell gives an error of 0.0324% after the gaps, against 0.0286% before them and 0.0201% on the schematic, within the limit of 0.05%. Why it grew was not looked into.

## What is left

The residual offset of -0.85 mV held and -1.29 mV on r1 is within the offset trim's range but above the 0.3 mV aim. Copies of the extracted deck narrow it down. With the rstb_b couplings of sump and sumn set to their mean, the held figure is -0.14 mV and r1 0.12 mV. With every coupling of sump, sumn, ctp and ctn set to its mean, they are -0.07 mV and -0.14 mV. The rest comes from rstb_b, which now couples 0.22 fF more to the p side, mainly where the right-hand MM1 gate link runs 2.4 um from the rstb_b link of the S1 dummy MDS1P. The switch devices are drawn alike on both sides rather than mirrored, so no single column for the two MM1 instances clears both. A trial with the OTA row offset by 3.2 um and MM1 at -25.6 um and 32.0 um gave -1.30 mV and -2.05 mV, so it was not kept. Drawing the left half of the switch row mirrored, so that each switch's gate link faces the same neighbours on both sides, is the next step.

## Start-up on the extracted cell

Before this fix, the start-up bench on the extracted cell at ss_cold (`signoff sim` with residue_amp's layout key) gave 10.75 us against the 8 us row, where the schematic gives 6.41 us. After the input pair moved, the same run gave 6.41 us. The converter's rows have since gone back to the schematic for the reasons in doc/notes/hold_charge_bottom_plate_coupling.md.

## Since

The n half of the switch row and of the OTA row is now drawn as the mirror image of the p half, the vss links screen the input pair's gate links, and every clock couples alike to both sides within 0.002 fF. The extracted offset bench at tt with no mismatch gives -0.093 mV held and -0.137 mV on r1 (`doc/notes/residue_amp_clock_balance.md`).
