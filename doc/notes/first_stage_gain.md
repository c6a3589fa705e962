# First-stage gain limited by the input pair

The lvt input pair has an Early voltage of about 5 V at L = 1 um, which capped the first-stage gain well below what the load allowed.

The pair now has lvt cascodes biased by two stacked diodes. The load is a diode-connected PMOS in parallel with a cross-coupled PMOS at a ratio of 0.97. A ratio of 0.985 was tried first and spread the gain from 74 to 83 dB under mismatch with a risk of negative differential conductance, so 0.97 was kept.
