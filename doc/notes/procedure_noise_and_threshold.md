# Gain code of the tester procedure on the model

The model bench runs the shipped tester procedure, one extended conversion of each of its six settings, on the model with the typical parameters and their noise estimate. At tt (seed 1) it chose gtrim 11, with a gain root of 10.87, although the AC sweep puts a gain of exactly 2 at code 15.25 and the procedure on noiseless transistors chose 15. The same six conversions worked out without noise give a root of 13.96.

Two things move the root. The first is noise: the model's input-referred noise estimate is about 0.4 mV rms, or 8 extended LSB, against code differences of 34 to 63 extended LSB from which the root is drawn, so one conversion per setting scatters the root by several codes. This is design review R11, and `make model-trim-repeats` counts the repeats that it needs. The second is the comparator threshold. With the offsets, hold steps and noise removed, the root is 14.24 at the simulated thresholds of +-193.3 mV and 15.97 at +-200 mV, because with a gain error the extended code depends on which decisions the residues meet, and one code of the four moves by 12 extended LSB. The procedure therefore has a bias of about one gain code that depends on the comparators, which matches the one code low that the unbalanced-pair runs on transistors showed (trim_run_cost.md).

At gtrim 11 the model's gain error after trim is 0.165% at tt and 0.160 to 0.166% at the other corners. That leaves DNL at 0.28 to 0.38 LSB, within its row, but end-point INL at 0.61 to 0.67 LSB, over the 0.5 LSB stretch row, and it is twice the 0.08% that the gain row asks of the procedure on transistors.

`make model-trim-repeats` ran the procedure on the typical model over 200 seeds with each setting repeated and averaged (model/records/trim_repeats.txt). Gain codes 14 to 17 keep 0.08% at every corner. One conversion a setting leaves 57.5% of parts within 0.08%, 16 repeats (96 conversions) 86%, and 64 repeats (384 conversions) 96%, with the chosen code narrowing to 13 to 15 around the noiseless choice of 14. No count reaches 99%, because the noiseless root of 13.96 lies next to the rounding edge of code 13, which misses by 0.0885%. The procedure needs a gain probe that does not depend on the thresholds before a repeat count can be chosen, and its repeats then exceed the 64-conversion stretch goal unless the probe also gives a larger code difference per gain code.
