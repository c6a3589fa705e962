# Trim sweep in AC

The trim sweep first ran 36 conversion prefixes (RST-a, RST-b, H0, A1) of the analog core in two transient decks at a relative tolerance of 1e-5. At tt the first deck, 17 prefixes in 17.67 us, took 1496 CPU seconds, so the sweep cost about 53 CPU minutes at each corner.

The gain and offset trim now come from an AC analysis of the amplify configuration. residue_amp, bias and sampler are held in A1 by DC switch drives, with Cs on the D = +1 level, Cf on the output and the offset units stepped. The gain is one plus the magnitude of the transfer from the differential reference to the differential output at 20 kHz, for each of the 32 gain codes at otrim 8. The offset step comes from the transfers of vrefp and vrefn alone at D = 0 and otrim 0, 8 and 15, each times its reference's step from vcm. The summing nodes and the CMFB node hold only charge in A1, so the deck gives them 10 GOhm DC paths. Each output feeds its summing node, and the outputs feed the CMFB node through a divider to ground set from vclamp / vcm at the corner's operating point. With a path from the CMFB node to vclamp alone, the common-mode loop is open at DC and the operating point put both outputs at 0 V. A first try with 1 TOhm paths failed in the same way, because junction leakage outweighed them. At 20 kHz the 10 GOhm paths are 600 times the impedance of Cf, and the gain read an octave lower or higher moves by -13e-6 and -2e-6 at tt.

The two methods were compared at tt on the transient's first deck (codes 0 to 16, input +0.4 V, D1 = +1, reltol 1e-5) and the AC deck (`signoff sim signoff/cyclic_adc.toml trim_sweep --corner tt`, schematic). The AC gain is higher by 0.0012% to 0.0023% of gain at every code, within the 0.003% asked of it. The largest step over codes 0 to 16 is 0.03900% in both.

| Code | Transient gain | AC gain | Difference, % of gain |
|---|---|---|---|
| 0 | 2.011311 | 2.011357 | +0.0023 |
| 1 | 2.010533 | 2.010577 | +0.0022 |
| 2 | 2.009754 | 2.009797 | +0.0021 |
| 3 | 2.008974 | 2.009019 | +0.0022 |
| 4 | 2.008205 | 2.008242 | +0.0019 |
| 5 | 2.007429 | 2.007466 | +0.0018 |
| 6 | 2.006655 | 2.006691 | +0.0018 |
| 7 | 2.005884 | 2.005918 | +0.0017 |
| 8 | 2.005114 | 2.005146 | +0.0016 |
| 9 | 2.004344 | 2.004374 | +0.0015 |
| 10 | 2.003572 | 2.003605 | +0.0016 |
| 11 | 2.002807 | 2.002836 | +0.0014 |
| 12 | 2.002040 | 2.002068 | +0.0014 |
| 13 | 2.001270 | 2.001302 | +0.0016 |
| 14 | 2.000511 | 2.000537 | +0.0013 |
| 15 | 1.999748 | 1.999773 | +0.0012 |
| 16 | 1.998984 | 1.999010 | +0.0013 |

The transient's second deck (codes 16 to 31 and the three offset codes) was stopped after the first had given these figures, so the offset step of -0.2449 LSB from the AC deck has not been compared with a transient. The AC deck takes 35 CPU seconds at tt, against about 3200 for the two transient decks. The transient prefixes remain in benches/trim_sweep.py behind `--transient`, for a comparison at another corner or after a change to the switches.
