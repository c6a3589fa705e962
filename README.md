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

RESULTS_TABLE

## Set-up and use

The project needs these tools on the machine: ngspice with its Icarus co-simulation library, xschem, Icarus Verilog, Python 3 with numpy and pytest, the SKY130 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`.

Run the converter at typical on the nine DC inputs. This netlists the schematics, compiles the sequencer and prints each code against the ideal one:

    make sim

Run every test and the whole sign-off, as CI does:

    make test

`.ci/run` installs what the project uses and then calls `make test`.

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
