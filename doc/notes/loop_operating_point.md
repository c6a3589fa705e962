# Loop bench operating point at a rail

Several candidate OTAs gave loop figures that made no sense at ss_cold or ss_hot (a unity-gain frequency of 0.2 MHz, positive feedback at 10 kHz, or the post script stopping on a missing crossing). Their operating points had the outputs near 0.3 V: ngspice's DC solution had failed through gmin and source stepping and fallen back to a transient operating point, which left the first stage's common-mode sense and the CMFB at a rail.

The loop deck now gives .nodeset guesses for the outputs, summing nodes, first-stage outputs, the common-mode sense node and the reset compensation nodes of all four fixtures. The same circuits then converge to the expected levels (0.845 V at the outputs at ss_cold).
