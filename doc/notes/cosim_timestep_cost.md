# Time points added by the co-simulated sequencer

A whole-converter run costs about 43 CPU seconds for each simulated microsecond at tt and reltol 1e-3, where the analog core alone, with the same enables from PWL sources, costs about 14. Both were profiled with `rusage all` in a scratch folder that is not kept, over the same 4 us from reset.

## Cause

Any XSPICE event-driven instance in the deck makes ngspice take about three times as many time points at each clock edge (94 against 32 in one period), and each time point costs about 4.5 Newton iterations. A deck with the core, its PWL enables and one unconnected adc_bridge was enough to show it. The run with the co-simulated sequencer took 25,108 Newton iterations for 4 us and the core alone 12,317. Device evaluation (the matrix load) is about three quarters of the time in both.

These changes left the iteration count of the whole-converter run within a few percent: slower bridge output edges, removing the events on hi, lo or clk, minbreak, trtol and the clock's own edge time. Gear integration costs more. A step ceiling of 20 ns instead of 5 ns saved about 6%, and vntol 1e-5 with abstol 1e-10 about 5% of the iterations. `bypass=1` cut the matrix-load time by about a third with the same iterations.

## Fix

Every bench whose figure does not need the sequencer's own logic drives the core from PWL sources made by `adctools/core.py` (the tester procedure, the forced-gain runs, offset and hold_charge). The decisions of a chain are read from the comparator latches at the instants where the sequencer registers them, and the code is assembled as the sequencer does.

The benches of the whole converter (adc_dc, startup and power) keep the co-simulated sequencer, because their rows judge the converter with its logic acting.

## The sequencer beside the core, tried and withdrawn

The sequencer's enables do not depend on the comparator decisions, only on its counter and its test pins. Commit fde3970 therefore ran adc_dc with the sequencer RTL beside the core instead of inside ngspice. A replay bench ran the RTL in Icarus first without decisions, the core ran on PWL enables from its trace at 1e-3 with the strobe-window breakpoints of the core chains, and the RTL ran again on the comparator changes of the core run to give the codes. At tt the core run took 868 CPU s for the nine inputs and gave the nine ideal codes.

In the clean-clone CI run of 357827d the same bench gave code 511 for +400.78 mV at ss_cold, against 768. The hi comparator had decided correctly 24 ns after the strobe's edge, and 67 ns after it, where the strobe ends at ss_cold, its latch flipped to lo. The breakpoints cover only 5 to 40 ns after each edge, which holds the strobe at tt but not at ss_cold, and after them the steps grow to 5 ns. The co-simulated deck at the same tolerance converted the same input right in every earlier CI run. The flip is most likely the same numerical fault as the trim bench's wrong offset decision (pending row trim_chain_tolerance). adc_dc went back to the co-simulated deck. A later attempt needs breakpoints until the strobe has ended at every corner, shown on every corner before the bench relies on it.

## Time limit of adc_dc

One run of `signoff sim signoff/cyclic_adc.toml adc_dc --corner tt` on a machine shared with about fifteen other simulations did not finish within signoff's default 30 minutes (1444 CPU s used), so the row gave no value. adc_dc and startup now set `minutes` (120 and 60) in signoff/cyclic_adc.toml. In the clean-clone CI run of a2df8b9 each adc_dc corner took about 32 minutes.
