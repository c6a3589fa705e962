# Model trim codes on the drawn cell

With residue_amp's extracted netlist, the model bench stopped at ss_hot and ff_hot with "gain of code 31 misses the sum of its bits by 0.00119% of gain" (0.00374% at ff_hot), against the 0.001% that the parameter step allowed. ss_cold passed.

## Cause

The model's small-signal deck measured the gain at codes 0, 1, 2, 4, 8, 16 and 31 and took every other code from the single-bit codes, since 1/(G - 1) is affine in the bits when each bit moves its own group of units in a linear capacitor network. On the drawn cell the wiring of the trim groups couples them, so the bits no longer add exactly. The misfit at ff_hot is about a tenth of a gain step (0.04%).

## Fix

The small-signal deck now measures every gain code and every offset code in AC, 48 cases instead of 13, and the model takes each code's gain and charge step from its own case. No code is predicted, so the sum check is gone.
