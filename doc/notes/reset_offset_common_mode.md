# Output common mode set by the OTA offset in RST-a

The reset_common_mode row missed on residue_amp's extracted netlist with up to 70.9 mV over the 30 mismatch samples, and the startup row missed at ss_hot and ss_cold. The earlier attempts in doc/notes/replica_finger_width.md looked only at the replica that sets the clamp level. A probe of the offset bench found a second and larger cause.

## What the probe showed

The offset bench was run at tt with its 30 mismatch samples on the extracted cell, in a scratch copy that also printed the output common mode at the end of RST-a and the CMFB node against the clamp level (`signoff sim signoff/cyclic_adc.toml offset --corner tt --samples 30`).

| OTA offset (magnitude) | Samples | Output common mode at the end of RST-a | At the end of RST-b |
|---|---|---|---|
| below 0.9 mV | 14 | -3.6 to +7.2 mV | -44.0 to +10.2 mV |
| 0.9 to 1.4 mV | 7 | +7.7 to +19.4 mV | -21.7 to +22.1 mV |
| 1.4 to 1.9 mV | 4 | +23.3 to +32.7 mV | +8.0 to +29.5 mV |
| 1.9 to 2.7 mV | 5 | +40.3 to +76.4 mV | +26.0 to +70.9 mV |

In RST-a the OTA runs open loop with both inputs at vcm. The first stage amplifies the offset without feedback, so one driver carries far more current than the other. The sum of the two driver currents grows with the square of their gate difference, and the extra current flows through the on-resistance of the output ties. The outputs therefore stood up to 76 mV above vcm when the ties opened, and the CMFB capacitors stored that level for the frame. The rest of the error, about 2.6 times the step of the CMFB node after the clamp opens, came from the replica and from the mirrors that feed the OTA.

Because the first term is always positive and grows with the offset, the mean over the samples sat about 20 mV above the figure without mismatch (+17.3 mV against -2.6 mV at the end of RST-a). That is why centring the replica on the figure without mismatch made the samples worse in the third attempt.

## Fix

A small switch MEQ (nfet_01v8_lvt, W 1 um) joins fp and fn during RST-a. The drivers then carry equal currents whatever the offset, and the output level at the end of RST-a follows only the clamp level. With the switch, a schematic run of the same 30 samples gave a common mode at the end of RST-a of 0.37 times the step of the CMFB node in every sample, with no term in the offset.

The remaining spread was traced with a scratch DC model of bias and residue_amp, not kept in the project, in which an ideal loop on the CMFB node holds the outputs at vcm, so that the printed step is the gate voltage the sinks need less the clamp level (60 or 100 seeds a case). It gave 5.1 mV sigma, of which the residue_amp bias mirror MPB and MPM (W 4 um, L 2 um) made nearly half. Doubling their width and length, with MPC, and doubling the width and length of MNI, MNA and MNR in the bias cell brought it to 3.3 mV. Two larger replicas were also tried in the DC model and not taken. Replica devices built as two in series and two in parallel gave 3.6 mV but spread the level over the four corners by 15 mV, probably because the upper device of each stack sits above its body. Replica load and driver of doubled width and length gave 3.1 mV and a 13 mV spread, against 4.5 mV for the design taken. A mirror of W 16 um and L 8 um for MPB and MPM was also drawn once. It gave 3.0 mV in the DC model, but the OTA row then grew past the array and the cell area by about 10%, so it was not taken.

MNR is now 4.4% narrower than MNA, so the replica load gets about 10.3 uA instead of a third of one load, which puts the output common mode on vcm without mismatch. The extracted cell was drawn again with MEQ in the far row between the two common-mode resistors. DRC and LVS pass.

## Results

Every figure is on residue_amp's extracted netlist. The figures before the change come from the clean-clone CI run of 7903468, except those of the offset bench without mismatch, which come from the scratch probe above. The figures after it come from `signoff sim` runs of single benches on the commit that made the change.

| Row | Before | After |
|---|---|---|
| reset_common_mode, tt, 30 samples | 70.9 mV, 13 outside 25 mV | 22.6 mV, none outside (sigma 9.5 mV at the end of RST-b and 10.4 mV at the end of A1) |
| offset bench without mismatch, end of A1 | -24.5 mV at tt, -32.0 mV at ss_hot, -35.1 mV at ss_cold, -20.6 mV at ff_hot | -3.9 mV at tt, -5.3 mV at ss_hot, -11.1 mV at ss_cold, +0.7 mV at ff_hot |
| startup at ss_hot | 10.75 us | 2.41 us |
| startup at ss_cold | 10.41 us | 6.41 us |
| startup at tt and ff_hot | met | 2.41 us |
| residue_offset, tt, 30 samples | 0.338 mV | 0.280 mV |
| residue_settling at ss_hot | 0.0435% | 0.0464% |
| power at tt | 0.786 mW | 0.770 mW |

The reset_common_mode row now has 2.4 mV of margin over the 30 samples. Its spread is set by many devices of about equal weight, so a larger cut would need bigger mirrors in the drawn core or a common-mode level that does not rest on a replica at all.
