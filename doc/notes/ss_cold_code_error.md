# Code error of 5 LSB at ss_cold

At ss_cold the adc_dc bench gave code 266 for -391.41 mV, whose ideal code is 261, while the other eight inputs gave their ideal codes exactly. An error of 5 LSB is far beyond what a wrong decision within the redundancy could cause, so a residue must have been corrupted in one cycle.

With that input D1 is -1 and the following residues are small, so several decisions sit near a threshold. Two causes are possible and neither is confirmed yet. The comparator may resolve late when its input is close to a threshold at ss_cold, so its decision changes the DAC drive after the amplify phase has begun. Or the relative tolerance of 1e-3 that the adc_dc deck uses may let the solver step over a regeneration, as the trim sweep showed at the same tolerance. The next step is to rerun this input at 1e-4 with the comparator outputs and DAC drives saved.
