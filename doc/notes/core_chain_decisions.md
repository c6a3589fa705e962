# Wrong decisions in core runs at reltol 1e-3

The first run of the tester procedure on the analog core alone, with the enables from PWL sources at reltol 1e-3, chose gtrim 0 and otrim 15, and its trimmed gain was 0.597% off at tt. Its extended codes were thousands of codes apart for the same input with D1 forced to 0 and to +1, where the procedure expects a difference of a few codes.

## Cause

A short run of the first conversion of the chain (vin 150 mV, gtrim 0, D1 forced to 0) with the outputs and both comparator latches saved showed the residues right and the decisions wrong. The comparators read the held input of 150 mV as above the 200 mV threshold, and then a first residue of 302 mV as inside both thresholds. The same deck at reltol 1e-4 decided every one of the first five strobes correctly. At 1e-3 the step control lets the StrongARM latch regenerate in steps so long that the integration error outweighs the input difference. The macro runs at 1e-3 do not show it, because the co-simulated sequencer's bridges shorten the steps at every clock edge (doc/notes/cosim_timestep_cost.md).

The same 3.2 us deck was run four ways, one at a time on a machine shared with other runs:

| Variant | CPU seconds | Decisions of the first five strobes |
|---|---|---|
| reltol 1e-3 | 57 | three of five wrong |
| reltol 1e-3, a breakpoint every 0.5 ns from 5 to 40 ns after each rising edge | 94 | all right |
| reltol 1e-3, trtol 1 | 140 | all right |
| reltol 1e-4 | 174 | all right |

## Fix

`adctools/core.py` adds a marker source to every core run whose decisions are read (`write_deck(..., marks=True)`). Its corners put a time point every 0.5 ns in the strobe window after each rising clock edge, and it drives only its own resistor. The residues at 1e-3 with the markers differ from those at 1e-4 by up to 0.8 mV on the fourth residue.

## First frame of a chain

In the clean-clone CI run of a2df8b9 the unbalanced trim bench's Cs chain (reltol 1e-3, with the breakpoints) converted its first conversion to 18432 where the same setting gives 19455, one decision wrong by a whole weight with no later correction. The procedure then put the gain root at 32.68 and chose gtrim 31, 0.505% off. The other five conversions matched the balanced chain within a few codes. The first frame starts only two periods after the operating point. The same Cs chain run again with one normal conversion at mid codes ahead of it (`python3` driving `adctools.core.convert_chain` on the CI run's unbalanced netlist, 1078 CPU s) gave 19455, 19395, 19455, 19505, 16447 and 16328, so the gain root 16.9 and gtrim 17. `tester_procedure` now runs that warm-up conversion first and drops its code. The whole CI has not run with it yet.

A run of the trim bench with the warm-up (`signoff sim signoff/cyclic_adc.toml trim --corner tt` on 7a72487, after the CI run) chose gtrim 17 for Cs (0.0300%) and gtrim 12 for Cf (0.0258%), so the recovery row holds. In the Cf chain, however, the offset conversion at otrim 0 gave 16383 where the CI run gave 16448, so that chain at 1e-3 still decided one bit wrongly in a later frame, and the procedure chose otrim 0 instead of 8. The trim bench's chains should therefore run at 1e-4, as trim_gain's do, once the CPU budget allows.

## Unbalanced chains from records

The unbalanced trim bench now runs its two chains at 1e-4, as trim_gain does, but only under `make tester-record`, which sets TESTER_RECORD to run and writes `benches/records/tester_unbalanced_cs.txt` and `tester_unbalanced_cf.txt` beside `tester_typical.txt`. In CI the bench replays each chain's codes from its record after checking that the chain's deck, the unbalanced netlist included, has the record's fingerprint, and fails otherwise. The forced-gain runs that give the row's figure still run in CI at 1e-4. The procedure's chain still runs on transistors in CI once, in trim_gain at tt, which fails if its codes differ from its record.
