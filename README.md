# Cyclic ADC macro for SKY130

This is a 10-bit cyclic (algorithmic) ADC hard macro on SKY130 for a wearable ECG and PPG hub. It converts a 1.6 Vpp differential input at 250 kS/s from a 3 MHz clock, on 1.7 to 1.9 V, from -20 to 85 C. One residue amplifier and one capacitor pair per side serve every bit, at 1.5 bits per cycle. The references and a 10 uA bias current come from the bench, and the residue gain and offset are trimmed through pins by a tester procedure that ships with the macro.

The residue amplifier is a fully differential two-stage Miller OTA with a two-capacitor switched common-mode feedback. During reset the OTA is closed in unity feedback with its CMFB working, so its offset is stored on the input capacitors while the CMFB capacitors recharge to vcm and the bias. Its first stage takes its gain from current-source loads whose common gate is the midpoint of two 800 kOhm poly resistors, so the gain rests on no device ratio, and a second Miller capacitor joins the first only during reset, where the loop has unity feedback.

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

The figures below come from the clean-clone CI run of commit bda0e40 on this 8-core machine (run CI), unless the table names another run. The converter's rows simulate the schematics of every leaf cell, residue_amp's included, with junction areas and, between blocks, estimated wire loads. residue_amp is drawn and passes DRC and LVS, but its extracted netlist does not stand in for the schematic in these rows yet (see Layout). The model's rows come from runs of the model bench on this branch (run M), whose parameters come from block decks on the same schematics. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C), ss_hot (1.7 V, 85 C) and ff_hot (1.9 V, 85 C).

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| OTA DC gain over the residue swing | at least 70 dB | 76.3 dB | ss_hot (80.7 tt, 81.6 ss_cold, 77.1 ff_hot) | CI | met |
| Residue settling 150 ns into A1 and H1 | at most 0.05% | 0.0202% | ss_hot (0.0021% tt, 0.0106% ss_cold, 0.0002% ff_hot) | CI | met |
| First residue offset, 30 samples | at most 0.5 mV sigma | 0.252 mV | tt (0.103 mV after H0 in an earlier 30-sample run) | CI | met |
| Gain after trim, codes chosen at tt | at most 0.08% | 0.0094% | tt (0.0087% ss_cold, 0.0052% ss_hot, 0.0044% ff_hot), gtrim 15, otrim 8 | CI | met |
| Gain trim range | at least 0.6% | 0.6126% | ff_hot (0.6128% tt, 0.6129% ss_cold) | CI | met |
| Largest gain trim step | at most 0.04% | 0.03969% | tt, ss_cold, ss_hot (0.03967% ff_hot) | CI | met |
| Phase margin, amplify | at least 60 deg | 78.4 deg | ff_hot | CI | met |
| Phase margin, hold | at least 60 deg | 69.2 deg | ff_hot | CI | met |
| Phase margin, reset | at least 60 deg | 81.3 deg | ff_hot | CI | met |
| Common-mode phase margin | at least 45 deg | 118.6 deg | ff_hot | CI | met |
| Common-mode gain margin in reset | at least 6 dB | 15.5 dB | ss_cold | CI | met |
| Start-up from the supply ramp | at most 8 us | 6.41 us | ss_cold (2.41 us at the other corners) | CI | met |
| Conversion, nine inputs, tt | at most 1 LSB | 0 LSB | tt | CI | met |
| Conversion, nine inputs, corners | at most 2 LSB | 0 LSB | every corner | CI | met |
| Supply power at tt | at most 0.8 mW | 0.728 mW | tt (0.674 mW measured plus the 0.054 mW logic budget) | CI | met |
| Gain after trim with Cs or Cf 0.4% larger | at most 0.08% | 0.0128% | tt, Cf case at gtrim 13 (0.0071% for Cs at gtrim 18) | CI | met |
| Tester conversions (stretch) | at most 64 | 6 | tt | CI | met, printed only |
| Model against transistors, nine inputs, tt | at most 1 LSB | 0 LSB | tt | A | met |
| DNL after trim, model | at most 0.8 LSB | 0.375 LSB | ss_cold (0.297 tt, 0.281 ss_hot, 0.281 ff_hot), gtrim 11, otrim 8 | M | met |
| Missing codes after trim, model | 0 | 0 | every corner | M | met |
| SNDR of a 1 kHz tone after trim, model, thermal part estimated from .noise | at least 56 dB | 57.85 dB | ff_hot (58.32 tt, 58.99 ss_cold, 58.53 ss_hot) | M | met |
| INL after trim, model (stretch) | at most 0.5 LSB | 0.674 LSB | ss_hot (0.606 tt, 0.615 ss_cold, 0.640 ff_hot) | M | missed, printed only |
| Sequencer outputs unknown after reset | 0 | 0 | Icarus | CI | met |
| Sequencer bench | | not built | | | pending |
| Sequencer slack, slow and fast corners, 5% derate | at least 0 ns | 0.176 ns | hold at the fast corner (0.564 ns hold at the slow corner, setup 96.5 ns or more) | F | met |
| Sequencer routing, DRC and antenna violations | 0 | 0 | | F | met |

Rows of the project's own:

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| OTA gain over 30 mismatch samples | at least 72 dB | 76.9 dB | ff_hot (80.6 dB at tt) | CI | met |
| Output common mode at the end of RST-b and A1, 30 samples | within 25 mV of vcm | 40.1 mV | tt, 6 samples of 30 over 25 mV | CI | pending |
| Shortest switch drive | at least 150 ns | 156.0 ns | ss_hot | CI | met |
| Top plates open before bottom plates | at least 1 ns | 2.39 ns | ff_hot | CI | met |
| ctop off before any DAC or strobe edge | at least 1 ns | 2.02 ns | ff_hot | CI | met |
| Phase overlap, non-overlap gap | 0, 2 to 8 ns | 0, 3.21 to 6.61 ns | every corner | CI | met |
| DAC select errors and glitches | 0 | 0 | every corner | CI | met |
| Comparator thresholds | within 60 mV of 200 mV | 193.2 mV | ss_cold | CI | met |
| Comparator decision at 1 mV | at most 20 ns | 7.29 ns | ss_cold (10.3 ns at 0.1 mV) | CI | met |
| Input gate resistance at mid-rail | at most 3 kOhm | 1325 Ohm | ss_cold | CI | met |
| Charge across Cf at each amplify-to-hold edge | at most 0.05 mV | 0.086 mV | tt (0.066 mV ss_cold, 0.059 mV ss_hot, 0.061 mV ff_hot) | CI | pending |

The runs are:

| Run | What was run |
|---|---|
| CI | `bash .ci/run` in a fresh clone of commit bda0e40 with an empty HOME, which ran `signoff run` on both configurations |
| L | `signoff run signoff/residue_amp.toml` on the drawn cell, after the layout's shields were added |
| X | `signoff sim signoff/cyclic_adc.toml trim_sweep --corner CORNER` with residue_amp's layout key in place, so on the extracted cell |
| F | `signoff sim signoff/cyclic_adc.toml flow --corner tt` with the flow configuration as committed, on the routed sequencer |
| M | `signoff sim signoff/cyclic_adc.toml model --corner C` for each corner C, one run at a time, on the schematics, at commit 6ae037d (tt, ss_cold) and 6189941 (ss_hot, ff_hot), whose bench code is the same |
| A | `signoff sim signoff/cyclic_adc.toml adc_dc --corner tt` at commit 6ae037d and `--corner ss_cold` at commit ecc35dd, whose adc_dc is the same, on the schematics |

Rows that are not met, or whose part is not built yet, are listed in `signoff/pending` with the reason.

## Layout

residue_amp is drawn in Magic by `design/residue_amp/residue_amp_layout.tcl`, which places the kit's device generators and draws every wire by coordinates. Cs, Cf, the CMFB capacitors and both trim arrays share one array of 2 um MIM units in common centroid with a dummy ring, the input pair is split around the tail, and both halves are mirror-symmetric. `doc/residue_amp_layout.md` describes the floorplan.

![residue_amp layout](doc/img/residue_amp_layout.png)

| Figure | Value | Run |
|---|---|---|
| Area | 77,945 um2 | L |
| DRC (KLayout and Magic), LVS | clean, match | L |
| Planted layout fault (one CMFB unit on the wrong output) | caught by LVS | L |
| OTA open-loop gain, extracted, tt / ss_cold / ff_hot | 80.9 / 81.5 / 77.5 dB | L |
| Gain at mid trim code, largest step, range, extracted | 1.9999, 0.03941%, 0.6085% at tt; 1.9998, 0.03930%, 0.6069% at ff_hot | X |

The first drawn cell coupled its output wiring into the summing nodes and gave a gain of 1.9802 at mid code. Grounded shields now run beside the summing-node trunks (doc/notes/extracted_gain_coupling.md). The gain-trim bits now sit right of the corridor, so that each bit's wiring scales with its weight and the extracted steps fall smoothly from code to code at every corner (doc/notes/gain_trim_bit_wiring.md). The converter's configuration does not name the layout yet, so its rows still simulate residue_amp's schematic.

## Sequencer flow

The sequencer (`rtl/sequencer.sv`) is synthesized, placed and routed with sky130_fd_sc_hd by the stock OpenROAD flow scripts under `FLOW_HOME`, platform sky130hd, from the configuration in `flow/`. Run it with:

    make flow

This runs the flow bench, `benches/flow.py`, into build/flow. It runs the flow on one thread up to the GDS and the flow's KLayout DRC. It then times the routed sequencer twice, each time in its own OpenROAD session with one corner's Liberty and wiring extracted afresh with that corner's RC rules, and with a 5% derate early and late. It prints the least setup or hold slack as `min_slack_ns` and the sum of detailed route, DRC and antenna violations as `violations`. A missing or unreadable report stops the bench with an error.

| Corner | Liberty | Wiring | Setup slack | Hold slack | Run |
|---|---|---|---|---|---|
| slow | ss, 100 C, 1.60 V | maximum RC | 96.528 ns | 0.564 ns | F |
| fast | ff, -40 C, 1.95 V | minimum RC | 98.611 ns | 0.176 ns | F |

| Figure | Value | Run |
|---|---|---|
| Cells | 539, with 133 tap cells and 921 fill cells beside them | F |
| Cell area, die area | 5046 um2, 10733 um2 | F |
| Detailed route, DRC and antenna violations | 0, 0, 0 | F |
| CPU time | 269 s (253 user, 16 system) | F |

The port budgets in `flow/constraint.sdc` count from the registers' mean clock arrival. The tester pins and the reset may arrive up to a fifth of the period after the rising edge, the comparator decisions up to 40 ns after it, and the codes must be out a fifth of the period before the next one. The phi2 enables must settle 20 ns before the falling edge and the phi1 enables 20 ns before the rising edge, where clockgen's latches close.

`make cells-netlist` turns the routed netlist into `design/sequencer/sequencer_cells.sp`, a generated subcircuit of the kit's cell transistors with the same pins as the co-simulated sequencer. It is not simulated in any bench, because in ngspice it would make the power bench about five times dearer (doc/notes/sequencer_cells_cost.md). The power bench therefore still adds the logic budget of 30 uA.

## Set-up and use

The project needs these tools on the machine: ngspice with its Icarus co-simulation library, xschem, Icarus Verilog, Magic, Netgen and KLayout, Python 3 with numpy and pytest, the SKY130 kit under `PDK_ROOT`, the OpenROAD flow scripts under `FLOW_HOME` with Yosys and OpenROAD, and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`.

Run the converter at typical on the nine DC inputs. This netlists the schematics, draws residue_amp, compiles the sequencer and prints each code against the ideal one:

    make sim

Run the long records on the real-number model, a histogram of 64 hits a code and a spectrum of 65,536 samples, into build/model:

    make model-records

Count the repeats that the tester procedure needs on the model with noise, over 200 seeds, from the parameters in `model/records/` (design review R11):

    make model-trim-repeats

Run every test and the whole sign-off, as CI does:

    make test

`.ci/run` installs what the project uses and then calls `make test`.

## Run time

The clean-clone CI run of commit bda0e40 on this 8-core machine took 1 h 52 min of wall time and 543 CPU minutes (541 user and 2.5 system, from `/usr/bin/time`). It ended with SIGNOFF FAIL for two reasons that were mended afterwards without a change to any circuit: two pending rows had become stale (trim_recovery and conversion_corners now pass), and the planted CMFB fault's patch no longer applied to the redesigned schematic. No run under `taskset -c 0,1` was made, and the final commit, which carries those mends, was not run through a whole `.ci/run` again, because one run takes nearly two hours.

Most of the wall time is the unbalanced trim bench, which runs two tester procedures of about 25 CPU minutes each one after another and started only after 50 minutes. It is now listed first in the configuration. The whole run is still far above the 200 CPU minutes that a 2-core machine allows. The largest parts are the tester procedure at every corner (about 25 CPU minutes a corner), the 30-sample offset run (about 2 CPU minutes a sample), the start-up bench (about 12 CPU minutes a corner) and hold_charge (7 to 10 CPU minutes a corner). The trim sweep now takes 35 CPU seconds a corner instead of about 50 minutes (doc/notes/trim_run_cost.md). The budget is listed in `signoff/pending`.

The flow bench, which no CI run has included yet, took 269 CPU seconds in run F (doc/notes/flow_run_cost.md).

The model bench took 168 CPU seconds at tt and 285, 284 and 305 at ss_cold, ss_hot and ff_hot (run M, user plus system from `/usr/bin/time`, on a machine that other simulations shared). Away from tt it runs its block decks twice, at the corner and at typical, and each set costs 110 to 135 seconds, of which the core transient takes 85 to 110. The histogram of 66,560 conversions takes 40 to 50 seconds. The planted Cs fault reruns the bench at every corner, which costs as much again. adc_dc took 1867 CPU seconds at tt, 1716 of them in the transistor deck and 144 in the model's block decks, and 1696 at ss_cold, where it runs no model (run A).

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
| design/clockgen/ | clockgen and the cells it is drawn from (enable latch, phase generator, drivers, gates), each a schematic with its symbol |
| design/top/ | SPICE above the leaves: the analog core and the macro |
| rtl/ | the sequencer in SystemVerilog |
| flow/ | the sequencer's OpenROAD flow configuration, constraints and timing script, and the generator of its cell netlist |
| design/sequencer/ | the routed sequencer as kit cells, generated by `make cells-netlist` |
| model/ | the real-number model of the analog core around the sequencer, its conversion bench, its record scripts and the parameters recorded from model bench runs (model/README.md) |
| benches/ | ngspice decks and their measurement scripts |
| adctools/ | measurement code and the tester procedure |
| tests/ | unit tests, test inputs and planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
