# Cyclic ADC macro datasheet

## Description

The macro is a 10-bit cyclic (algorithmic) analog-to-digital converter for SKY130, made for the sensor front end of a wearable ECG and PPG hub. It converts a differential input of 1.6 Vpp at 250 kS/s from a 3 MHz clock, on a 1.7 to 1.9 V supply, from -20 to 85 C. One residue amplifier with one sampling and one feedback capacitor per side serves every bit at 1.5 bits per cycle, so the macro is small and draws about 0.8 mW. You supply the references (vrefp, vrefn and vcm) and a 10 uA bias current. The residue gain and offset are trimmed through pins, and a tester procedure that ships with the macro chooses both codes from six conversions.

The residue amplifier is a fully differential two-stage Miller OTA with a two-capacitor switched common-mode feedback. During reset the OTA is closed in unity feedback with its CMFB working, so its offset is stored on the input capacitors while the CMFB capacitors recharge to vcm and the bias. Two StrongARM comparators at plus and minus Vref/4 give each cycle's decision, and their redundancy tolerates a comparator error of up to 200 mV.

## Block diagram

```
              vrefp vrefn vcm                          ibias
                    |                                    |
 vinp ---+   +--------------+   +------------------+   +------+
         +-->|   sampler    |-->|   residue_amp    |<--| bias |
 vinn ---+   | bottom-plate |   | OTA, CMFB, Cs,   |   +------+
             | switches,    |<--| Cf, trim arrays  |
 gtrim ----->| trim select  |   +------------------+
 otrim ----->+--------------+        | outp outn
                    ^                v
                    |          +------------+
                    |          | comparator | x2 (+Vref/4, -Vref/4)
                    |          +------------+
                    |                | hi lo
             +--------------+        v
 clk ------->|   clockgen   |<--+-----------+
             | phases,      |   | sequencer |---> dout[9:0], valid
             | latches,     |<--| (RTL)     |---> dout_ext[14:0]
             | drivers      |   +-----------+
             +--------------+      ^  rst_n, ext, force_en, force_d
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, analog and logic |
| vinp, vinn | in | differential input, full scale +-0.8 V around vcm, common mode vcm +-50 mV |
| vrefp, vrefn, vcm | in | 1.25 V, 0.45 V and 0.85 V |
| ibias | in | 10 uA bias current, sunk by the macro |
| clk | in | 3 MHz clock |
| rst_n | in | active-low reset |
| gtrim[4:0] | in | gain trim, each code about 0.04% lower in gain; on the drawn cell gain 2 lies between codes 14 and 15 at every corner |
| otrim[3:0] | in | offset trim in quarter-LSB steps; code 8 injects nothing, and each code above 8 lowers the result |
| ext | in | extended conversion of 17 periods and 15 decisions |
| force_en, force_d[1:0] | in | replace D1 with force_d (01 is +1, 11 is -1, 00 is 0) |
| dout[9:0] | out | output code, offset binary |
| valid | out | one clock period high when dout is new |
| dout_ext[14:0] | out | extended code of an extended conversion, and otherwise the sum of the ten decisions on the same scale, so that dout_ext[14:5] equals dout |

## Operation

### Conversion

A conversion takes 12 clock periods, 4 us at 3 MHz. Each period has a phi1 half (clk high) and a phi2 half (clk low).

| Half phases | Phase | What happens |
|---|---|---|
| 0 to 2 | RST-a | The OTA outputs are tied to vcm, its first-stage outputs are joined, the CMFB capacitors recharge, and the bottom plates of Cs, Cf and the gain-trim units track the input. |
| 3, 4 | RST-b | The OTA is closed in unity feedback and its offset is stored. The input is tracked to the end of half phase 4. |
| 5, 6 | H0 | Cs and Cf flip onto the outputs, which then hold the sampled input. The comparators give D1. |
| 7, 9 to 23 | A1 to A9 | Amplify: the output becomes the next residue r(k) = 2 r(k-1) - D(k) Vref. |
| 8, 10 to 22 | H1 to H8 | Hold: Cf holds the residue while Cs samples it. |

The input is sampled at the end of half phase 4, 833 ns into the frame. Ten decisions D1 to D10 come from the sample and the nine amplify phases, and the code is (sum of D(k) 2^(10-k) + 1024) shifted right by one, clipped to 0 and 1023. The sequencer places the code on dout at the start of period 1 of the next frame and raises valid for that period, so a code appears 4.33 us after its frame starts. Conversions follow each other without a gap as long as rst_n is high.

### Reset

Hold rst_n low for at least one clock period after the supply and the references are up. The first frame starts at the first rising clock edge after rst_n rises. A reset in the middle of a conversion abandons it, and the next frame starts afresh. The macro needs its first frames to settle from a supply ramp (see the start-up time in the characteristics below).

### Trim

The gain trim adds a bipolar bridged capacitance to Cf. Each code step moves the residue gain by about 0.04%, and the 32 codes cover about +-0.6%. The offset trim injects charge on the first residue in steps of 0.78 mV, a quarter LSB referred to the input. Each code above 8 lowers the result by a quarter LSB, from about +2 LSB at code 0 to -1.75 LSB at code 15. On the schematic the first residue moves from +6.18 mV at code 0 to -5.37 mV at code 15 at tt, and stays within 0.03 mV of these figures at the other corners (the model bench's block runs, recorded in `model/records/`).

The tester procedure (`adctools/trim.py`, Python with numpy) chooses both codes at 27 C and 1.8 V from six extended conversions:

| Conversion | Input | gtrim | otrim | D1 |
|---|---|---|---|---|
| 1, 2 | 150 mV | 0 | 8 | forced to 0, then to +1 |
| 3, 4 | 150 mV | 31 | 8 | forced to 0, then to +1 |
| 5, 6 | 24.4 uV, half an extended LSB | 16 | 0, then 15 | free |

The difference between the codes with D1 forced to 0 and to +1 is zero when the residue gain is exactly 2 and grows with the gain error, so the gain code is the root of the line through the two gain codes, rounded. The offset code is the root of the line that the two offset conversions give against the ideal code of their input. You apply the two codes on the trim pins for the life of the part.

### Test modes

With ext high, a frame lasts 17 periods and gives 15 decisions from 14 amplify phases, and dout_ext carries the 15-bit code. With force_en high, force_d replaces the first decision, so the tester procedure can measure the residue gain directly. The sequencer takes ext, force_en and force_d at the rising clock edge that starts the last period of the frame before, so set them at least one period ahead of the frame that they change. A normal conversion follows once they fall.

## Electrical characteristics

The figures below come from the clean-clone CI run of commit 1a090e6 (the README's run CI), on transistors at the four locked corners, unless a row names the model. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C), ss_hot (1.7 V, 85 C) and ff_hot (1.9 V, 85 C). residue_amp is simulated as its extracted layout and every other block as its schematic, with junction areas and estimated wire loads between blocks.

| Parameter | Min | Typ (tt) | Max | Unit | Source |
|---|---|---|---|---|---|
| Resolution | | 10 | | bits | design |
| Conversion rate, 3 MHz clock | | 250 | | kS/s | design |
| Supply | 1.7 | 1.8 | 1.9 | V | specification |
| Temperature | -20 | 27 | 85 | C | specification |
| Differential input range | -0.8 | | 0.8 | V | design (Vref 0.8 V) |
| Code error at the bin centres of codes 12, 128, 261, 384, 517, 643, 768, 903 and 1010, mid trim codes | | 1 | 1 | LSB | transistors |
| Supply power (logic as a 30 uA budget) | | 0.770 | | mW | transistors, tt only |
| Start-up from a 1 us supply ramp | 2.41 | 2.41 | 6.41 | us | transistors |
| Gain error after trim, codes chosen at tt | 0.0062 | 0.0180 | 0.0200 | % | transistors |
| Gain trim range | 0.6011 | 0.6033 | 0.6050 | % | transistors |
| Largest gain trim step | 0.03889 | 0.03905 | 0.03916 | % | transistors |
| Offset trim step, input-referred, magnitude | 0.2228 | 0.2263 | 0.2293 | LSB | transistors |
| First-residue offset before trim, output-referred, 30 samples | | 0.280 | | mV sigma | transistors, tt only |
| DNL after trim | 0.266 | 0.298 | 0.360 | LSB | model |
| INL after trim | 0.585 | 0.625 | 0.695 | LSB | model |
| Missing codes after trim | | 0 | 0 | codes | model |
| SNDR, 1 kHz tone after trim | 58.75 | 58.98 | 59.29 | dB | model, thermal part estimated from .noise |
| Input-referred thermal noise | 0.27 | 0.32 | 0.38 | mV rms | estimate from .noise |
| OTA DC gain over the residue swing | 75.9 | 80.8 | 81.5 | dB | transistors |
| Comparator thresholds, magnitude | 193.2 | | 196.4 | mV | transistors |

Min and max are taken over the four corners, and typ is the tt figure. "Transistors" means the transistor-level netlist with residue_amp extracted, and "model" means the real-number model whose parameters come from block benches at the same corner in the same run. With the trim codes at mid scale, the three inputs above +400 mV convert one code high at tt. The INL row is a stretch goal that the model misses. The offset, gain error and trim figures are stated before or after trim as their names say.

## Plots

The plots of the gain trim and the loop gain are made by `python3 doc/plots.py build/signoff/cyclic_adc/spec "CI run of 1a090e6"` from the runs of the CI run named on each, on residue_amp's extracted layout.

![Residue gain against gain code](img/gain_trim.png)

![Loop gain of the residue amplifier in amplify](img/loop_gain.png)

### Linearity and spectrum on the model

The DNL, INL and spectrum plots come from the model's long records, run "model records of d9b8e76", which `make model-records` made at commit d9b8e76 in 78 CPU seconds. The model takes the typical parameters in `model/records/parameters_tt.json`, which the model bench measured with block decks on the schematics at tt. Their thermal noise, 0.398 mV rms referred to the input, is an estimate from .noise. The tester procedure ran its six conversions on this model with its noise and seed 1, and chose gtrim 11 and otrim 8, which every record uses. The histogram has 64 hits a code (66,560 conversions on a ramp 8 LSB beyond full scale), and the tone has 65,536 samples.

| Figure | Value | Limit | Status |
|---|---|---|---|
| DNL after trim, largest | 0.297 LSB | 0.8 LSB | met |
| Missing codes after trim | 0 | 0 | met |
| End-point INL after trim, largest | 0.606 LSB | 0.5 LSB (stretch) | missed |
| SNDR, 1003.3 Hz tone 0.1 dB under full scale | 58.38 dB | 56 dB | met |
| SFDR of the same tone | 65.97 dB | | |
| Gain error at gtrim 11 | 0.165% | | |

`model/records/long_records_tt.txt` keeps these figures. They agree with the model rows at tt in the characteristics above, whose SNDR comes from a tone of 4096 samples. The INL misses its stretch limit because the procedure chose a gain code four codes below the one nearest to a gain of 2, so the trimmed gain error of 0.165% steps the transfer curve where the first decision changes, near codes 384 and 640 (doc/notes/procedure_noise_and_threshold.md). The plots are made from the records' files by `python3 doc/plots.py --records build/model --records-label "model, parameters from the schematic's block decks at tt, thermal noise estimated from .noise"`.

![DNL after trim on the model](img/model_dnl.png)

![End-point INL after trim on the model](img/model_inl.png)

![Spectrum of a 1 kHz tone on the model](img/model_spectrum.png)

## Layout

residue_amp is drawn in Magic by `design/residue_amp/residue_amp_layout.tcl` (doc/residue_amp_layout.md), with its capacitor rows rearranged and its two halves mirrored, and covers 291.7 um by 282.5 um (82,406 um2, run CI), while the other blocks are not drawn yet. The cell passes DRC and LVS, and its extracted netlist stands in for its schematic in every row of the characteristics above (run CI). On it, the output common mode over 30 samples stands at most 22.6 mV from vcm against the 25 mV row, and the Cf voltage moves by at most 0.129 mV at a hold edge (ss_hot, 0.013 mV at tt) against the 0.05 mV row. `signoff/pending` lists that miss.

![residue_amp layout](img/residue_amp_layout.png)
