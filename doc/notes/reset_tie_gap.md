# Non-overlap gap of 9.9 ns at the end of RST-a

Lengthening the stage between the early and late phases to L = 4 um, so that the DAC switches and the strobe follow the Cs top-plate switches by at least 2 ns, also lengthened the gap between rsta falling and rstb rising. Both took the early phases, so that gap was the early-to-late delay plus the ordinary gap, 7.6 ns at tt and 9.9 ns at ss_cold against the 8 ns budget.

No bottom plate moves where rsta opens, so rsta now takes the late phases p1d and p2d. The largest gap is 5.0 ns at tt, 6.4 ns at ss_cold and 4.3 ns at ff_hot (clockgen_timing), and S2 still opens before S1 closes.
