# First frame after the operating point at ss_cold

On the extracted residue_amp, the hold_charge bench at ss_cold converts -391.41 mV to code 201 against 261, because its first amplify phase does not settle (doc/notes/residue_amp_clock_balance.md). The schematic gives the right code there. This note records what a probe of the first frame shows on both.

## Probe

The offset bench starts its frame 0.333 us after the operating point, as hold_charge and settling do. A copy of it in a scratch clone of 7faecd5 printed the output common mode against vcm, the summing nodes' common mode and vcmfb at nine instants, with no mismatch, at ss_cold. The extracted run used a copy of `signoff/cyclic_adc.toml` that gives residue_amp its layout key. Each run took about 90 CPU seconds.

| Instant | Phase | Output common mode less vcm, schematic | Same, extracted | Summing nodes, schematic | Same, extracted |
|---|---|---|---|---|---|
| 0.60 us | RST-a | +306 mV | +344 mV | 0.855 V | 0.856 V |
| 0.99 us | RST-b | +224 mV | +298 mV | 1.031 V | 1.029 V |
| 1.163 us | end of RST-b | +195 mV | +258 mV | 1.044 V | 1.054 V |
| 1.497 us | end of H0 | +153 mV | +195 mV | 1.155 V | 1.172 V |
| 1.663 us | end of A1 | +144 mV | +181 mV | 1.126 V | 1.143 V |

At tt the same probe of the schematic gives -2.4 mV in RST-a and -16.5 mV at the end of A1 (doc/notes/replica_finger_width.md).

## What it shows

At ss_cold the core has not finished starting when the first frame begins. The operating point there needed true gmin stepping after dynamic gmin stepping failed, and the state it found has the OTA off. A second probe of the schematic that also printed the first stage's nodes gives, at time zero, both outputs at 0 V, the summing nodes at 0.21 V, the tail at 0 V and the load gate xc at 1.37 V. The tail reaches 0.23 V by 0.1 us and xc settles at 0.75 V by 0.6 us, but the ties of RST-a do not hold the outputs at vcm then, the output common mode is still falling by tens of mV a phase, and the summing nodes stand about 0.3 V above vcm through H0 and A1. The start-up bench agrees, since its common mode settles only at 6.41 us at ss_cold against 2.41 us at the other corners.

So the core benches that start 0.333 us after the operating point (settling, hold_charge and offset) judge ss_cold during the start-up. The schematic still decides right there, and the extracted cell, which sits a little further off, does not. A third probe of the schematic names the slow node. At 0.6 us, in RST-a, the first stage's outputs fn and fp stand at 0.547 V while xc is at 0.750 V and the bias cell's replica load diode rd at 0.753 V. By 0.8 us fn and fp have risen only to 0.641 V. At tt all three stand at 0.983 V by 0.6 us. So the first stage's common mode, which the two 800 kOhm resistors feed back to xc and the Miller capacitors load, is still recovering from the operating point. With fn and fp low, the output drivers conduct far more than the sinks at vclamp, and the ties of RST-a cannot hold the outputs, which stand at 1.16 V. vclamp stays within 3 mV of 0.857 V from the start. The next steps are to speed up the first stage's common-mode recovery at ss_cold or give the benches a settled starting state, to let the core benches start after the start-up time at every corner, and then to judge the extracted cell at ss_cold again.

## Fix

The operating point left the clock generator's phi2 enable latches in a state with every switch open. The core benches now hold those latches in RST-a at the operating point (doc/notes/core_start_state.md), and the extracted residue_amp then gives the right code at ss_cold.
