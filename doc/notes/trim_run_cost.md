# Run time of the trim benches

The first converter's CI spent about two thirds of its 513 CPU minutes in trim_gain and trim_sweep. trim_sweep ran 36 transient prefixes at a relative tolerance of 1e-5, and trim_gain ran six extended conversions, each in its own deck after its own start-up, three at a time inside each corner at 1e-4.

## What a frame costs

A whole-converter run of 5 us from reset at tt (one normal conversion, reltol 1e-3, KLU, 5 ns step ceiling) was profiled with `rusage all` on this machine while other simulations shared it. Each variant was run once, one at a time, in a scratch folder that is not kept.

| Variant | CPU seconds | Newton iterations | Time points | Rejected points |
|---|---|---|---|---|
| As built | 192.8 | 27106 | 6145 | 1563 |
| Bridge output edges 1 ns instead of 0.2 ns | 190.9 | 27525 | 6191 | 1566 |
| Gear integration | 238.9 | 39213 | 9668 | 2646 |
| Step ceiling 10 ns | 159.5 | 26517 | 5871 | 1600 |

Device evaluation (matrix load) takes 144 of the 190 s, and the factor and solve steps 25 s. A run costs in proportion to its Newton iterations, about 4.4 a time point, and a quarter of the time points are rejected at switching events. Slower bridge edges and a longer step ceiling leave the iteration count within 2%, so the co-simulation's breakpoints do not set the cost, and Gear costs 45% more. The CPU seconds of one variant scatter by about 15% with the machine's load, so the iteration count is the figure to compare. The sequencer wrapper and the step ceiling are therefore left as they were.

## What was changed

Command benches now run their decks one after another, because signoff already runs corners and samples side by side. The tester procedure runs its six extended conversions as one chain of frames after one start-up, so a run holds 35.67 us instead of six runs of 7.07 us. The pins change in the frame before their own (ext and force halfway through it, the input and trim codes 20 ns into RST-a), as the sequencer takes them.

trim_sweep reads the gain and offset trim from an AC analysis of the amplify configuration, which agrees with the transient prefixes within 0.0023% of gain at tt (see trim_sweep_ac.md).

## Tolerances

The forced-D1 gain runs stay at 1e-4, where the solver scatters the first residue by about 20 uV (trim_sweep_tolerance.md), 0.0025% of gain. The procedure's chain runs at 1e-3. Its gain resolution is set by the extended code, whose D1 differences move by about 3.5 codes for each gain code, so one code of error moves the root by about 0.3 of a gain code. No run of the chain at 1e-4 was made beside it, so 1e-3 is not shown sufficient.

On the unbalanced pairs the procedure at 1e-3 chose one gain code below the best in both cases. The AC sweep of the same unbalanced netlists puts the root at about 17.3 for Cs and 12.1 for Cf, where the procedure found 16.22 and 11.17. The trimmed gain errors were 0.0455% (Cs, gtrim 16) and 0.0365% (Cf, gtrim 11), where the best codes would give about 0.012% and 0.003%. Whether the bias of about one code comes from the tolerance or from the extended conversions' own code errors is not known yet, and the next step is the same chain at 1e-4. At the chosen codes the forced-gain runs (1e-4) read 0.005% of gain below the AC sweep.

## Chains on the core alone

The procedure's chain now runs on the analog core with the enables from sources (`adctools/core.py`), because the co-simulated sequencer triples the time points at every clock edge (doc/notes/cosim_timestep_cost.md). The core chain needs breakpoints in the strobe windows at 1e-3 (doc/notes/core_chain_decisions.md). Two runs of `signoff sim signoff/cyclic_adc.toml trim_gain --corner tt` on the schematic, made side by side on this machine while other simulations shared it, compare the tolerances:

| Chain reltol | Chain CPU seconds | D1 differences at gtrim 0 and 31 | Root | gtrim | Gain error at tt |
|---|---|---|---|---|---|
| 1e-3, strobe breakpoints | 1069 | 51, -60 | 14.24 | 14 | 0.0479% |
| 1e-4 | 2121 | 55, -55 | 15.50 | 16 | 0.0297% |

The offset ends gave the same codes in both runs (16447 and 16329, root 8.01). So 1e-3 biases the gain root about 1.3 codes low, which is the bias that the first procedure showed on the unbalanced pairs. trim_gain now runs its chain at 1e-4. The unbalanced trim bench keeps 1e-3, because its two chains run one after another and would take more than an hour of wall time at 1e-4, and its row of 0.08% has room for one code (0.04%).

## CPU time at tt

Each figure is user plus system CPU time at tt on this 8-core machine while other simulations shared it, on the schematic. Figures marked as estimates were not measured as a whole.

| Bench | Decks before | CPU seconds before | Decks after | CPU seconds after |
|---|---|---|---|---|
| trim_sweep | 2 transient decks, 36 prefixes, reltol 1e-5 | 3160, estimate (1496 measured for the 17.67 us deck, the 19.67 us deck scaled from it) | 1 AC deck, 38 cases | 35.4 (`/usr/bin/time -v signoff sim signoff/cyclic_adc.toml trim_sweep --corner tt`) |
| trim_gain | 8 decks, 6 extended conversions and 2 forced runs, reltol 1e-4 | not measured | 3 decks, one chain of 6 extended conversions at 1e-3 and 2 forced runs at 1e-4 | about 1830, estimate (the Cs case of the trim bench runs the same three decks) |
| trim | did not exist | | 7 decks, a capacitor check and per case a chain and 2 forced runs | 1826 for the capacitor check and the Cs case, before the run timed out at 60 minutes in the Cf chain, and 1504 for the Cf case run alone (chain 1218, forced runs 144 and 140) |

The chain of 35.67 us took about 1600 CPU seconds, 45 s a microsecond, against about 20 s a microsecond that the first converter measured on an idle core. So trim_gain alone would cost about 120 CPU minutes over four corners on a machine this busy, and about 55 on an idle one, against 200 for the whole of CI.
