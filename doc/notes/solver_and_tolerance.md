# Whole-converter run time

The first adc_dc run at tt had not finished after 30 minutes. With the default solver, a relative tolerance of 1e-4 and a 0.5 ns step ceiling, 1.2 us of the converter took 52 s of CPU time.

The decks of the whole converter now use KLU and a 5 ns step ceiling, which brought a 4 us frame to about 45 s. The relative tolerance stays at 1e-4 for settling, offset and trim figures, because 1e-3 moved the hold settling error from 0.0002% to 0.011%. The adc_dc, startup and power decks use 1e-3, which needs only code-level or millivolt accuracy.
