# CPU time of CI

The whole of `.ci/run` is to cost at most 200 CPU minutes (user plus system), so that it lands within 120 minutes on a 2-core machine. The runs of 1a090e6 and 98d0e27 met it, and the earlier runs below did not. This note keeps the attempts and what each measured.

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

## Fourth attempt

The tester procedure no longer repeats its work at every corner.

| Bench | Change | CPU seconds at one corner |
|---|---|---|
| trim_gain | The procedure's chain is the same deck at every corner, because it runs on the typical header. It now runs only where the corner is the typical one, and the other corners replay its extended codes from `benches/records/tester_typical.txt`, which `make tester-record` writes. A corner replays only when the fingerprint of its own chain deck, with every included project file and the kit files' paths, equals the record's, and fails otherwise. The run at tt compares its codes with the record and fails if they differ. | 1937 at tt (1811 for the chain), 105 at ss_cold, where it was about 2300 |

The runs are `make tester-record` on a3eb27d and `signoff sim` of trim_gain at ss_cold, on this machine with up to four other simulations beside them.

adc_dc also ran its core with the sequencer RTL beside it instead of co-simulated, which took 954 CPU s at tt against about 1900 a corner for the co-simulated deck in run CI, but it decided one bit wrongly at ss_cold in the clean-clone CI run of 357827d and was withdrawn (doc/notes/cosim_timestep_cost.md).

## Fifth attempt

Two more benches were tried on the core alone or at a looser tolerance, each once at one corner with `signoff sim`, and neither was taken.

| Bench | Change | CPU seconds | Why it was not taken |
|---|---|---|---|
| startup | the core with its enables from sources (RST-a in reset, then three frames) in place of the co-simulated macro, reltol 1e-3 as before | 261 at tt and 232 at ss_cold, against 605 for the co-simulated deck at tt | the comparators decided wrongly without the strobe breakpoints (the first residue was +615 mV where the macro gives -185 mV), the residues ran to the rails and the common mode never settled, 39.6 mV off at tt; the breakpoints cover only the tt strobe and cost about two thirds more (doc/notes/core_chain_decisions.md) |
| offset | reltol 1e-3 in place of 1e-4 | not measured to the end | on the first four mismatch samples run at both tolerances, the first decision went wrong twice at 1e-3 (a first residue of -799 mV) and the held offsets moved by up to 0.12 mV, against a 0.5 mV sigma row |

## Where it stands

The unbalanced trim bench now replays its two chains from records made at 1e-4 outside CI (doc/notes/core_chain_decisions.md), and took 5 CPU minutes in the clean-clone run of 7903468 against 49 in the run of 2ce9f6c. In the same commit every converter row moved to residue_amp's extracted netlist, whose coupling capacitors make each run dearer. That run took 364 CPU minutes and 57 min 34 s, and adc_dc alone 117 CPU minutes at four corners.

The clean-clone run of 1a090e6, one day later on the same machine with no other work on it, took 176.4 CPU minutes and 29 min 50 s. Its cells differ from those of 7903468 by one switch and a few resized mirrors (doc/notes/reset_offset_common_mode.md), which do not account for the halving. The whole-converter deck of adc_dc at tt on the cells before the change took 736 CPU seconds with `signoff sim` on that day, against about 1700 in the run of 7903468 and 811 for the new cells. The same deck therefore ran about twice as fast on the second day, and the cause was not found. The figure of 1a090e6 is within the budget, but with a spread of two between days it does not show that a 2-core machine finishes within 120 minutes. A clean-clone run of 98d0e27, which changes only documents over 1a090e6, was then made under `taskset -c 0,1` on two cores of the same machine, with `/usr/bin/time -v` and nothing else heavy running. It exited 0 with the same verdicts and figures in 1 h 18 min 13 s of wall time and 146.7 CPU minutes. Both runs of that day meet the budget, so ci_cpu_budget left `signoff/pending`. The run of 7903468 shows that the same work has cost twice as much on this machine before, so a slower day would again pass 200 CPU minutes.
