# Cyclic ADC macro for SKY130

This is a 10-bit cyclic (algorithmic) ADC hard macro on SKY130 for a wearable ECG and PPG hub. It converts a 1.6 Vpp differential input at 250 kS/s from a 3 MHz clock, on 1.7 to 1.9 V, from -20 to 85 C. One residue amplifier and one capacitor pair per side serve every bit, at 1.5 bits per cycle. The references and a 10 uA bias current come from the bench, and the residue gain and offset are trimmed through pins by a tester procedure that ships with the macro.

The residue amplifier is a fully differential two-stage Miller OTA with a two-capacitor switched common-mode feedback. During reset the OTA is closed in unity feedback with its CMFB working, so its offset is stored on the input capacitors while the CMFB capacitors recharge to vcm and the bias.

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

## Results

Every figure below is from the schematic (the xschem netlists of the leaf cells, with estimated wire loads), simulated in ngspice with the kit's models. None comes from an extracted layout or from the model yet, because neither exists. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C), ss_hot (1.7 V, 85 C) and ff_hot (1.9 V, 85 C). The last column names the run that made each figure.

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| OTA DC gain over the residue swing | at least 70 dB | 70.7 dB | ff_hot (73.0 dB at tt) | A | met |
| Residue settling 150 ns into A1 and H1 | at most 0.05% | 0.145% | ss_hot (0.024% at tt, 0.084% at ss_cold) | A | pending |
| First residue offset, 30 samples | at most 0.5 mV sigma | 0.528 mV | tt | A | pending |
| Gain after trim, codes chosen at tt | at most 0.08% | 0.048% | ss_hot (0.016% at tt, 0.029% at ss_cold, 0.024% at ff_hot) | B | met |
| Gain trim range | at least 0.6% | 0.6021% | ff_hot (0.603% at tt, 0.605% at ss_cold, 0.606% at ss_hot) | B | met |
| Largest gain trim step | at most 0.04% | 0.0390% | tt (0.0390% at ff_hot, 0.0388% at ss_cold, 0.0384% at ss_hot) | B | met |
| Phase margin, amplify | at least 60 deg | 84.5 deg | ff_hot | C | met |
| Phase margin, hold | at least 60 deg | 77 deg | ff_hot | C | met |
| Phase margin, reset | at least 60 deg | 61.8 deg | ff_hot | C | met |
| Common-mode phase margin | at least 45 deg | 126 deg | ff_hot | C | met |
| Common-mode gain margin in reset | at least 6 dB | 15.7 dB | ss_cold | C | met |
| Start-up from the supply ramp | at most 8 us | 3.33 us | every corner | B | met |
| Conversion, nine inputs, tt | at most 1 LSB | 1 LSB | tt | B | met |
| Conversion, nine inputs, corners | at most 2 LSB | 5 LSB | ss_cold, one input of nine (1 LSB at tt, ss_hot and ff_hot) | B | pending |
| Supply power at tt | at most 0.8 mW | 0.471 mW | tt | B | met |
| Sequencer outputs unknown after reset | 0 | 0 | Icarus | B | met |

The runs are:

| Run | What was run |
|---|---|
| A | The benches ota_gain, settling and offset of one `signoff run signoff/cyclic_adc.toml` in a clean clone, which was stopped after them because of its length. |
| B | `signoff sim signoff/cyclic_adc.toml BENCH --corner CORNER`, one bench at one corner, for the corners named. |
| C | The loop bench under `signoff sim` at each of the four corners, while residue_amp was designed. The reset gain margin is read where the phase comes nearest to -180 degrees, because it never reaches it below 10 GHz, so the true margin is larger. |

The residue amplifier draws 187 uA and the bias cell 29 uA at tt. The OTA gain falls short of its 76 dB budget (73.0 dB at tt), its unity-gain bandwidth at ss_hot is about 31 MHz against a 40 MHz budget, and the feedback factor in amplify is 0.32 rather than about 0.36. The settling miss at ss_hot follows from the bandwidth. The 0.47 mW includes the 30 uA logic budget (0.054 mW), because the sequencer runs in Icarus and draws nothing in ngspice.

At tt the tester procedure chose gtrim 15 and otrim 8 from six extended conversions, and the converter gives every one of the nine codes exactly except code 13 for the centre of code 12, at -780.47 mV (see doc/notes/hold_boundary_shift.md).

Rows that are not met, or whose part is not built yet, are listed in `signoff/pending` with the reason.

## Set-up and use

The project needs these tools on the machine: ngspice with its Icarus co-simulation library, xschem, Icarus Verilog, Python 3 with numpy and pytest, the SKY130 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`.

Run the converter at typical on the nine DC inputs. This netlists the schematics, compiles the sequencer and prints each code against the ideal one:

    make sim

Run every test and the whole sign-off, as CI does:

    make test

`.ci/run` installs what the project uses and then calls `make test`.

## Run time

One whole-converter frame (4 us, 12 clock periods) takes about 48 s of one core at tt in the adc_dc deck, which runs at a relative tolerance of 1e-3 with the KLU solver and a 5 ns step ceiling. The nine frames of `make sim` took 7.5 minutes of wall time for a single-threaded ngspice beside other runs. At the tolerance of 1e-4 that the settling, offset and gain figures need, a frame takes about twice as long, and the trim sweep runs at 1e-5.

A whole `.ci/run` in a clean clone with an empty HOME was started on this 8-core machine and stopped after 27 minutes, when the trim_gain and trim_sweep benches of all four corners were still running. The wall time of a whole CI run has therefore not been measured yet. It is over the 30 minutes that the plan assumed, because the tester procedure's six extended conversions at 1e-4 and the 35 trim prefixes at 1e-5 cost about 15 to 30 CPU minutes each per corner.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, analog and logic |
| vinp, vinn | in | differential input, full scale +-0.8 V around vcm |
| vrefp, vrefn, vcm | in | 1.25 V, 0.45 V and 0.85 V from the bench |
| ibias | in | 10 uA bias current, sunk by the macro |
| clk, rst_n | in | 3 MHz clock, active-low reset |
| gtrim[4:0] | in | gain trim; gain 2 lies between codes 15 and 16 |
| otrim[3:0] | in | offset trim in quarter-LSB steps; code 8 injects nothing |
| ext | in | extended conversion of 17 periods and 15 decisions |
| force_en, force_d[1:0] | in | replace D1 with force_d (01 is +1, 11 is -1, 00 is 0) |
| dout[9:0], valid | out | code, and a one-period pulse when it is new |
| dout_ext[14:0] | out | extended code |

## Layout of the repository

| Path | Contents |
|---|---|
| design/CELL/CELL.sch | leaf cells as xschem schematics |
| design/top/ | SPICE above the leaves: the analog core and the macro |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks and their measurement scripts |
| adctools/ | measurement code and the tester procedure |
| tests/ | unit tests, test inputs and planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
