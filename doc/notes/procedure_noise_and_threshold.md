# Gain code of the tester procedure on the model

The model bench runs the shipped tester procedure, one extended conversion of each of its six settings, on the model with the typical parameters and their noise estimate. At tt (seed 1) it chose gtrim 11, with a gain root of 10.87, although the AC sweep puts a gain of exactly 2 at code 15.25 and the procedure on noiseless transistors chose 15. The same six conversions worked out without noise give a root of 13.96.

Two things move the root. The first is noise: the model's input-referred noise estimate is about 0.4 mV rms, or 8 extended LSB, against code differences of 34 to 63 extended LSB from which the root is drawn, so one conversion per setting scatters the root by several codes. This is design review R11, and `make model-trim-repeats` counts the repeats that it needs. The second is the comparator threshold. With the offsets, hold steps and noise removed, the root is 14.24 at the simulated thresholds of +-193.3 mV and 15.97 at +-200 mV, because with a gain error the extended code depends on which decisions the residues meet, and one code of the four moves by 12 extended LSB. The procedure therefore has a bias of about one gain code that depends on the comparators, which matches the one code low that the unbalanced-pair runs on transistors showed (trim_run_cost.md).

The gain code that the model's procedure chooses still gives a trimmed gain error of 0.15% at tt (gtrim 11), which is inside the DNL row's reach but outside the 0.08% that the gain row asks of the transistor-level procedure. The procedure needs repeats, and a gain probe that does not depend on the thresholds, before it ships.
