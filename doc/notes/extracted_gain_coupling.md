# Residue gain moved by the drawn cell

With residue_amp's extracted netlist in place of its schematic, the AC trim sweep at tt gave a gain of 1.9802 at mid code instead of 1.9998, a largest step of 0.0432% instead of 0.0393% and a range of 0.589% instead of 0.606% (`signoff sim signoff/cyclic_adc.toml trim_sweep --corner tt`, with and without `--schematic`). A gain 1% low is about 2.6 fF more of effective Cf, so some wiring couples the summing nodes to a net that moves with the output, and the larger step points at coupling between the gain-trim bridge nodes and the summing nodes. The summing nodes also carry about 110 fF of wiring each, against the 5 fF first estimated.

Until the layout shields the summing-node and bridge-node trunks and the extracted sweep agrees with the schematic, the converter's configuration simulates residue_amp's schematic, and residue_amp.toml still runs DRC, LVS, the layout fault and its gain row on the drawn cell. The item is listed in signoff/pending.
