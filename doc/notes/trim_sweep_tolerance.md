# Trim sweep needs a tighter tolerance

Two faults met the first trim sweep. At a relative tolerance of 1e-3 and a 5 ns step ceiling the comparators gave hi 0 and lo 1 at +0.4 V, because the solver stepped over the StrongARM's decision of about 1 ns. At 1e-4 the decisions were right, but the same gain code gave first residues up to 24 uV apart, against a step of only 0.31 mV between codes, which would have produced false step failures.

The trim_sweep decks now set a relative tolerance of 1e-5, which brings the spread to 1 to 2 uV, and the bench checks D1 at the end of H0 and stops if it is wrong. The adc_dc, startup and power decks still run at 1e-3, and their codes came out right at tt, but a decision error of this kind would show there as a code error.
