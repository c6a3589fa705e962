# Residue gain moved by the drawn cell

With residue_amp's extracted netlist in place of its schematic, the AC trim sweep at tt gave a gain of 1.9802 at mid code instead of 1.9998, a largest step of 0.0432% instead of 0.0393% and a range of 0.589% instead of 0.606% (`signoff sim signoff/cyclic_adc.toml trim_sweep --corner tt`, with and without `--schematic`). A gain 1% low is about 2.6 fF more of effective Cf, so some wiring couples the summing nodes to a net that moves with the output, and the larger step points at coupling between the gain-trim bridge nodes and the summing nodes. The summing nodes also carry about 110 fF of wiring each, against the 5 fF first estimated.

The layout now runs grounded shields beside the summing-node trunks and puts vss and vcm tracks between the output, summing-node and bridge-node tracks of the main channel (doc/notes/residue_amp_gain_coupling.md). The extracted sweep then gives 1.9998, 0.03956% and 0.6043% at tt and agrees at ss_cold. At ff_hot the sweep's own operating point first failed on the extracted cell, with the outputs at 0.44 V, because its 10 GOhm DC paths did not hold the summing nodes against the drawn cell's leakage at 85 C. The AC sweep now holds the summing nodes through 1 GH inductors, and its operating point holds at every corner. The uneven steps that the extracted sweep then showed are mended in doc/notes/gain_trim_bit_wiring.md, and signoff/cyclic_adc.toml now simulates the extracted cell in every row.
