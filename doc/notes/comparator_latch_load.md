# Comparator decisions biased by the SR latch

At full-scale inputs some decisions were wrong. The NAND SR latch loaded the two StrongARM outputs unequally, depending on the state it held, which biased near-metastable decisions.

Equal inverters now sit in front of a NOR latch, so both outputs see the same load in every state.
