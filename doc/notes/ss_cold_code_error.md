# Code error of 5 LSB at ss_cold

At ss_cold the adc_dc bench gave code 266 for -391.41 mV, whose ideal code is 261, while the other eight inputs gave their ideal codes exactly. An error of 5 LSB is far beyond what a wrong decision within the redundancy could cause, so a residue must have been corrupted in one cycle.

A rerun of the first three frames of the adc_dc deck at ss_cold with the first circuit's netlists and the comparator outputs, the DAC selects and the summing nodes saved (a scratch deck, same relative tolerance of 1e-3) reproduced code 266. The first six residues were right, and r6 was -252.5 mV with D6 = +1. At the end of A6, 16 ns after the clock edge, the latched DAC select dpl fell while hi was still high, so the DAC switches moved the Cs bottom plates from vrefp to vcm. ctop did not open until 17.3 ns, because the top-plate drive's complex gate with three PMOS in series was slower at ss_cold than the early-to-late delay of 1.7 ns, so the step of 0.4 V on Cs reached Cf. The held residue became +177.7 mV, the lo comparator saw -122 mV at its strobe and gave D7 = 0, and no later decision could recover the charge. The fall of dpl in a phase where its latch is closed could not be traced to a node that was saved, and with time steps of 2.8 ns just before it a solver artefact is possible. In either case the DAC level changed while the summing node was still connected.

The clock generator now keeps ctop open until at least 2 ns before any DAC drive leaves its rail (clockgen_timing isolation_min_ns 2.96 at ss_cold), no DAC drive edge falls inside an amplify phase when the comparator outputs change there (dac_glitches 0), and no drive pulse is shorter than 156 ns. The comparator decides in 7.3 ns at 1 mV and 10.3 ns at 0.1 mV of overdrive at ss_cold, well inside its 42 ns strobe, so its outputs are settled 150 ns before the DAC select latch closes. With the new netlists the same three-frame rerun at ss_cold and 1e-3 gives codes 12, 128 and 261, each its ideal code, and the hold_charge deck, which converts the same input in its first frame at 1e-4, also gives 261.
