# Settling of the drawn residue_amp at ss_hot

With residue_amp's extracted netlist in place of its schematic, the settling bench at ss_hot gave 0.0610% against the 0.05% row, where the schematic gives 0.0201%.

## Cause

The A1 step of the settling bench was compared at fixed instants after the phase starts, on both netlists at ss_hot. Both outputs stand still for the first 20 ns. After that the error falls by a factor of 6.1 every 25 ns on the schematic and 4.9 on the extracted cell, so the closed-loop time constant grows from about 13.8 ns to 15.7 ns.

| Instant in A1 | 40 ns | 60 ns | 80 ns | 100 ns | 125 ns | 150 ns |
|---|---|---|---|---|---|---|
| Error, schematic | 52.9% | 13.4% | 3.17% | 0.749% | 0.123% | 0.0201% |
| Error, extracted | 62.5% | 19.3% | 5.38% | 1.49% | 0.300% | 0.0610% |

`make layout-loads` lists the wiring that the schematic does not hold. Each summing node carries about 159 fF, 88 fF of it to vss from the shield and cover tracks that balance the two sides (doc/notes/residue_amp_clock_balance.md), which lowers the feedback factor. Each first-stage output carries about 65 fF and each output about 116 fF. A 150 ns window at a 15.7 ns time constant leaves little room, since a 2% longer time constant raises the error by about a fifth.

## Fix

The bias cell's two mirrors of the bench current, MNA into residue_amp's diode and MNR into the replica load, are 4.32 um wide instead of 4 um, so every current of the OTA and of its replica is 1.08 times what it was. The replica keeps its ratio to the load and the driver, so the clamp level does not move. No device of the drawn residue_amp changed.

Runs of the settling bench at ss_hot on the extracted cell, `signoff sim` with a copy of `signoff/cyclic_adc.toml` in build/ that gives residue_amp its layout key:

| MNA and MNR | Error at 150 ns |
|---|---|
| 4 um (1.00) | 0.0610% |
| 4.2 um (1.05) | 0.0494% |
| 4.32 um (1.08), taken | 0.0435% |
| 4.4 um (1.10) | 0.0404% |

The extra current costs 59 uW at tt, against the 72 uW of room that the power row had. 1.08 keeps about 13% of margin on the settling row and 1.6% on the power row. 1.05 would keep 1.2% on the settling row, whose figure moves with the extracted wiring, where the power row is judged at nominal tt alone.

Runs at the same commit on the schematic with 1.08, `signoff sim` of one bench at the named corners:

| Figure | Before (run CI) | With 1.08 |
|---|---|---|
| OTA gain over the swing at ss_hot | 76.3 dB | 75.8 dB |
| OTA gain over the swing at ff_hot | 77.1 dB | 76.9 dB |
| Phase margins at ff_hot, amplify, hold and reset | 78.4, 69.2 and 81.3 deg | 79.2, 70.1 and 83.0 deg |
| Supply power at tt, logic budget included | 0.728 mW | 0.787 mW |
