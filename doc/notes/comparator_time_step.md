# Comparator decisions lost to the time step

The StrongARM regenerates in about 100 ps, and with a 0.5 ns ceiling on the time step ngspice stepped over the regeneration and latched wrong decisions near the threshold.

A 20 fF MOS capacitor now loads each drain node, and the comparator bench limits the step to 0.1 ns. The whole-converter decks use a 5 ns ceiling, so a decision within a few millivolts of a threshold can differ from a finer run there. The redundancy of 200 mV absorbs such a decision.
