# No reset with rst_n held low from time zero

d_cosim sets every input to 0 before the logic starts, so an rst_n held low from time zero never makes a falling edge and the asynchronous reset never happens.

The wrapper ORs a 1 ns start-up term into the reset, which makes one edge at the start of every run.
