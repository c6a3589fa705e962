# Tolerance of the model bench's core transient

The model bench reads the first offset, the cycle offset, the three hold steps, the settling share and the sample gain from one transient of the analog core: +0.3 V with D forced to +1, 0 and -1 in A1 to A3, and A1 held for two half periods. The figures are differences of a few tens of microvolts between residues of hundreds of millivolts, so the tolerance was chosen from runs of the same deck at tt on the schematic, one at a time in a scratch folder.

| Figure | reltol 1e-5 | 1e-4 | 3e-4 | 1e-4 with trtol 14 |
|---|---|---|---|---|
| First offset at otrim 8, mV | -0.0013 | +0.0194 | -0.2387 | -0.0059 |
| Cycle offset, D 0 and D -1, mV | -0.1438, -0.2808 | -0.1408, -0.2890 | +0.0506, +0.1410 | +0.0109, +0.0602 |
| Hold steps, D -1, 0, +1, mV | +0.0524, -0.0563, -0.0741 | +0.0536, -0.0574, -0.0775 | +0.0265, +0.0645, -0.1138 | +0.0528, -0.0130, -0.0488 |
| Unsettled share of A1 | 4.0e-6 | 3.6e-6 | -4.0e-5 | 2.9e-6 |
| CPU seconds | 211 | 79 to 110 | 74 | 88 |

At 1e-4 every figure lies within 21 uV of the 1e-5 run, while 3e-4 and a looser truncation tolerance move the offsets and hold steps by 0.1 to 0.3 mV. The bench runs the transient at 1e-4. At 1e-3 the held input already moves by 0.13 mV and the hold steps by up to 0.2 mV. The CPU seconds scatter by about 30% with the load of the machine, which other simulations shared.
