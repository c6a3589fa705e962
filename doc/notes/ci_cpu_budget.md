# CPU time of CI

The whole of `.ci/run` is to cost at most 200 CPU minutes (user plus system), so that it lands within 120 minutes on a 2-core machine. It does not yet. This note keeps the three attempts and what each measured.

## First attempt

Command benches run their decks one after another, because signoff already runs corners and samples side by side. The trim sweep became an AC analysis of the amplify configuration, and the tester procedure ran its six extended conversions as one chain after one start-up (doc/notes/trim_run_cost.md). The clean-clone run of bda0e40 then took 543 CPU minutes and 1 h 52 min on 8 cores.

## Second attempt

A whole-converter run costs about three times as much as the analog core alone, because the co-simulated sequencer triples the time points at every clock edge (doc/notes/cosim_timestep_cost.md). Every bench whose row does not judge the converter with its logic now drives the core from PWL sources made by `adctools/core.py`, and the benches were shortened where their figure allows.

| Bench | Change | CPU seconds at one corner, this machine shared |
|---|---|---|
| hold_charge | core alone, frame from 0.33 us | 194 to 262 at tt, about 7 to 10 minutes before |
| offset | core alone, up to A1 only | 75 to 89 a sample at tt, about 2 minutes before |
| settling | core alone, one frame with A1 and H1 stretched instead of three frames | 88 to 97 at ss_hot, with the same figure (0.0201% against 0.0202%) |
| power | one frame instead of two | 359 at tt, with the same figure (0.728 mW) |
| trim_gain | chain on the core | 625 at 1e-3 without strobe breakpoints (wrong decisions), 1069 with them, 2259 at 1e-4 in all |

The chain at 1e-3 biased the gain code by 1.3 codes (doc/notes/core_chain_decisions.md and trim_run_cost.md), so trim_gain runs it at 1e-4, which costs about 38 CPU minutes a corner.

## Third attempt

Solver options for the whole-converter decks, each tried once on adc_dc or a 4 us frame at tt:

| Option | Effect |
|---|---|
| bypass=1 | adc_dc at tt finished in 1389 CPU s where the deck without it had not finished in 1444 s, but three of the nine codes moved by +1 LSB, so it was not taken |
| step ceiling 20 ns instead of 5 ns | about 6% fewer CPU seconds |
| vntol 1e-5, abstol 1e-10 | about 5% fewer iterations |
| slower bridge edges, no events on hi, lo or clk, minbreak, trtol | no change in time points |

## Where it stands

The clean-clone run named in the README gives the whole cost and each bench's share. The whole-converter benches alone (adc_dc and startup at four corners, power at tt) cost about 150 CPU minutes, and the tester procedure at 1e-4 about 150 more, so the budget cannot be met with these benches. Two ways remain. The codes of the procedure at typical could be recorded once and applied at the other corners, with the run at tt checking the record, which saves about 110 CPU minutes. The co-simulation's cost needs the sequencer in a form that does not add event-driven time points, which no option tried here gives. The item stays in `signoff/pending` as ci_cpu_budget.
