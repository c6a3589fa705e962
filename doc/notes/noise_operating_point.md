# Noise analysis operating point of the amplify and hold configurations

The model bench estimates the thermal noise from three `.noise` analyses of the residue amplifier, held in the reset, amplify and hold configurations by DC switch drives in the trim sweep's AC deck. In the amplify and hold configurations the noise analysis's own operating point failed: dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice fell back to a transient operating point that took 5 to 7 CPU seconds, or failed outright after some orders of the configurations. A plain `op` of the same circuit, and the operating point of every AC case, converged. The cause inside ngspice was not found; raising itl1, more gmin steps, noopiter, node sets on the summing and output nodes and resistors in place of the summing-node inductors did not help.

The small-signal deck now sets `option gmin=1e-10` before the noise analyses, after the AC cases, and every operating point converges by gmin stepping. The raised gmin moved the amplify noise from 0.433 mV (transient operating point) to 0.411 mV at tt, and the sample and hold noise by less than 2%. After each noise analysis the deck runs `op` in the same configuration, and the bench fails when the outputs sit more than 50 mV from vcm or more than 5 mV apart.
