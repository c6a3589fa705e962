# Gain trim step window under mismatch

The gain trim must reach 0.6% and keep every step at or under 0.040%. With gain 2 between codes 15 and 16, the step at the low-gain end must be at least 0.6% / 15.5, so the bridged unit has a window of only about 2% around its nominal value. The kit's MIM mismatch moves the bridged unit, so a part can miss one of the two rows while every corner passes.

The AC trim sweep was run once over 30 fixed-seed mismatch samples at tt (`signoff sim signoff/cyclic_adc.toml trim_sweep --corner tt --samples 30`, schematic, 1027 CPU seconds). All 30 samples meet both rows.

| Figure | Mean | Sigma | Least | Largest | Limit | Margin in sigma |
|---|---|---|---|---|---|---|
| gain_step_max_pct | 0.03906% | 0.00012% | 0.03891% | 0.03944% | at most 0.040% | 8.0 |
| gain_range_pct | 0.6028% | 0.0010% | 0.6007% | 0.6042% | at least 0.6% | 2.7 |

The range is the tighter row. Both figures scale with the bridged unit, which is one bridge unit over the 93 units on the bridge node (31 trim, 61 shunt, one bridge) times 1/28 of Cf. Scaling the unit by 1.0057 would give both rows the same margin of 6.0 sigma, so you should shorten the shunt by one unit to 60 (92 on the bridge node, unit 3.88e-4 of Cf, scale 1.0109). At tt this moves the mean step to 0.0395% and the mean range to 0.609%, with margins of 4.3 and 9.0 sigma. Applied to the corner figures in the README (largest step 0.0390%, least range 0.6021%), it gives 0.0394% and 0.6087%. Cs and Cf stay at 28 units, because a change there moves kT/C and the settling.
