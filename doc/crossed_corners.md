# Crossed corners

The locked corners pair slow devices with cold and a low supply, and fast devices with heat and a high supply. Each block's shortest bench was also run once at four crossings that the specification's ranges allow, to find a block that stops working between the locked corners. These runs are not part of CI. They used a scratch copy of the configuration with four extra corners, which is not kept, and `signoff sim` on the schematics of this commit.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low | ss | 1.7 V | -20 C | low |
| ff_hot_low_vdd | ff | 1.7 V | 85 C | high |
| sf | sf | 1.8 V | 27 C | typical |
| fs | fs | 1.8 V | 27 C | typical |

## Residue amplifier

From the ota_gain and loop benches.

| Corner | Gain over the swing (dB) | Amplify / hold / reset margin (deg) | CM margin (deg) | Reset CM gain margin (dB) |
|---|---|---|---|---|
| ss_cold_low | 76.4 | 80.0 / 70.6 / 81.4 | 116.8 | 16.6 |
| ff_hot_low_vdd | 73.3 | 85.5 / 75.8 / 88.9 | 137.0 | 15.2 |
| sf | 81.3 | 85.4 / 77.2 / 92.0 | 126.0 | 16.0 |
| fs | 79.2 | 81.4 / 71.0 / 85.7 | 129.7 | 16.0 |

Every row holds. Fast devices at 1.7 V and 85 C give the least gain, 73.3 dB against the 70 dB row and below the 76 dB design target, because the output stage's devices leave the least headroom at the ends of the residue swing there.

## Clock generator, comparator and sampler

From the clockgen_timing, comparator and sampler benches, run on the clock generator and sampler of this commit.

| Corner | Shortest drive, top-plate lead, isolation (ns) | Non-overlap gaps (ns) | Comparator threshold (mV) | Decision at 1 mV and 0.1 mV (ns) | Input gate at mid-rail and worst (Ohm) |
|---|---|---|---|---|---|
| ss_cold_low | 156.5, 4.07, 2.96 | 4.87 to 6.41 | +-193.2 | 7.29, 10.32 | 1325, 1972 |
| ff_hot_low_vdd | 158.5, 3.26, 2.65 | 3.67 to 4.96 | +-199.3 | 3.14, 3.91 | 544, 940 |
| sf | 158.7, 3.25, 2.41 | 3.87 to 5.14 | +-197.8 | 3.24, 4.18 | 475, 1123 |
| fs | 158.8, 2.77, 2.34 | 3.79 to 5.09 | +-189.9 | 3.10, 3.88 | 551, 951 |

At every crossing the DAC selects were right, no DAC drive moved inside an amplify phase and no phases overlapped. Nothing failed.

## Not run

The start-up bench was not run at the crossed corners, nor any bench of the whole converter. The block benches above ran on the cells as they were before commit 2ab9548, which joined the first-stage outputs in RST-a, enlarged the bias mirrors and lowered the replica current. They were not run again at the crossings.
