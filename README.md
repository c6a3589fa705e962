# Cyclic ADC macro for SKY130

This is a 10-bit cyclic (algorithmic) ADC hard macro on SKY130 for a wearable ECG and PPG hub. It converts a 1.6 Vpp differential input at 250 kS/s from a 3 MHz clock, on 1.7 to 1.9 V, from -20 to 85 C. One residue amplifier and one capacitor pair per side serve every bit, at 1.5 bits per cycle. The references and a 10 uA bias current come from the bench, and the residue gain and offset are trimmed through pins by a tester procedure that ships with the macro.

The residue amplifier is a fully differential two-stage Miller OTA with a two-capacitor switched common-mode feedback. During reset the OTA is closed in unity feedback with its CMFB working, so its offset is stored on the input capacitors while the CMFB capacitors recharge to vcm and the bias. Its first stage takes its gain from current-source loads whose common gate is the midpoint of two 800 kOhm poly resistors, so the gain rests on no device ratio, and a second Miller capacitor joins the first only during reset, where the loop has unity feedback. In the first part of reset, while the outputs are tied to vcm, a switch joins the two first-stage outputs, so that the OTA's own offset cannot move the level that the CMFB capacitors store.

The datasheet, `doc/datasheet.md`, gives the pins, the timing of a conversion, the trim procedure and the electrical characteristics.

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

The figures below come from the clean-clone CI run of commit 1a090e6 on this 8-core machine (run CI), unless the table names another run. Every row simulates residue_amp's extracted layout (capacitance only, from signoff's own extraction) and the schematics of the other leaf cells, with junction areas and, between blocks, estimated wire loads. The model's rows come from the model bench in the same run, whose parameters come from block decks on the same netlists. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C), ss_hot (1.7 V, 85 C) and ff_hot (1.9 V, 85 C).

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| OTA DC gain over the residue swing | at least 70 dB | 75.9 dB | ss_hot (80.8 tt, 81.5 ss_cold, 77.2 ff_hot) | CI | met |
| Residue settling 150 ns into A1 and H1 | at most 0.05% | 0.0464% | ss_hot (0.0060% tt, 0.0210% ss_cold, 0.0029% ff_hot) | CI | met |
| First residue offset, 30 samples | at most 0.5 mV sigma | 0.280 mV | tt | CI | met |
| Gain after trim, codes chosen at tt | at most 0.08% | 0.0200% | ss_cold (0.0180% tt, 0.0127% ss_hot, 0.0062% ff_hot), gtrim 14, otrim 8 | CI | met |
| Gain trim range | at least 0.6% | 0.6011% | ff_hot (0.6033% tt, 0.6050% ss_cold, 0.6050% ss_hot) | CI | met |
| Largest gain trim step | at most 0.04% | 0.03916% | ss_cold and ss_hot (0.03905% tt, 0.03889% ff_hot) | CI | met |
| Phase margin, amplify | at least 60 deg | 76.8 deg | ff_hot | CI | met |
| Phase margin, hold | at least 60 deg | 66.3 deg | ff_hot | CI | met |
| Phase margin, reset | at least 60 deg | 74.8 deg | ff_hot | CI | met |
| Common-mode phase margin | at least 45 deg | 114.4 deg | ff_hot | CI | met |
| Common-mode gain margin in reset | at least 6 dB | 21.6 dB | ss_cold | CI | met |
| Start-up from the supply ramp | at most 8 us | 6.41 us | ss_cold (2.41 us tt, ss_hot and ff_hot) | CI | met |
| Conversion, nine inputs, tt | at most 1 LSB | 1 LSB | tt, the three inputs above +400 mV one code high | CI | met |
| Conversion, nine inputs, corners | at most 2 LSB | 1 LSB | every corner | CI | met |
| Supply power at tt | at most 0.8 mW | 0.770 mW | tt (0.716 mW measured plus the 0.054 mW logic budget) | CI | met |
| Gain after trim with Cs or Cf 0.4% larger | at most 0.08% | 0.0065% | tt, Cs case at gtrim 17 (0.0044% for Cf at gtrim 12), both at otrim 8 | CI | met |
| Tester conversions (stretch) | at most 64 | 6 | tt | CI | met, printed only |
| Model against transistors, nine inputs, tt | at most 1 LSB | 1 LSB | tt | CI | met |
| DNL after trim, model | at most 0.8 LSB | 0.360 LSB | ss_cold (0.298 tt, 0.282 ss_hot, 0.266 ff_hot) | CI | met |
| Missing codes after trim, model | 0 | 0 | every corner | CI | met |
| SNDR of a 1 kHz tone after trim, model, thermal part estimated from .noise | at least 56 dB | 58.75 dB | ff_hot (58.98 tt, 59.29 ss_cold, 58.96 ss_hot) | CI | met |
| INL after trim, model (stretch) | at most 0.5 LSB | 0.695 LSB | ss_cold (0.625 tt, 0.585 ss_hot, 0.635 ff_hot) | CI | missed, printed only |
| Sequencer bench around the model | 0 failures | 0 | Icarus | CI | met |
| Sequencer outputs unknown after reset | 0 | 0 | Icarus | CI | met |
| Sequencer slack, slow and fast corners, 5% derate | at least 0 ns | 0.176 ns | hold at the fast corner | CI | met |
| Sequencer routing, DRC and antenna violations | 0 | 0 | | CI | met |

The unbalanced trim bench replays its two chains from records that `make tester-record` wrote at reltol 1e-4 on the same netlists, and runs the forced-gain deck of the row's figure in CI. The start-up row and the common-mode row over the samples were missed on the drawn cell until commit 2ab9548, which joined the first-stage outputs in RST-a, enlarged the bias mirrors and centred the replica (doc/notes/reset_offset_common_mode.md).

Rows of the project's own:

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| OTA gain over 30 mismatch samples | at least 72 dB | 77.0 dB | ff_hot (80.8 dB or more at tt) | CI | met |
| Output common mode at the end of RST-b and A1, 30 samples | within 25 mV of vcm | 22.6 mV | tt, none of 30 samples over 25 mV | CI | met |
| Shortest switch drive | at least 150 ns | 156.0 ns | ss_hot | CI | met |
| Top plates open before bottom plates | at least 1 ns | 2.39 ns | ff_hot | CI | met |
| ctop off before any DAC or strobe edge | at least 1 ns | 2.02 ns | ff_hot | CI | met |
| Phase overlap, non-overlap gap | 0, 2 to 8 ns | 0, 3.21 to 6.61 ns | every corner | CI | met |
| DAC select errors and glitches | 0 | 0 | every corner | CI | met |
| Comparator thresholds | within 60 mV of 200 mV | 193.2 mV | ss_cold | CI | met |
| Comparator decision at 1 mV | at most 20 ns | 7.29 ns | ss_cold | CI | met |
| Input gate resistance at mid-rail | at most 3 kOhm | 1325 Ohm | ss_cold | CI | met |
| Charge across Cf at each amplify-to-hold edge | at most 0.05 mV | 0.129 mV | ss_hot (0.013 mV tt, 0.038 mV ss_cold, 0.023 mV ff_hot) | CI | pending |

The runs are:

| Run | What was run |
|---|---|
| CI | `bash .ci/run` in a fresh clone of commit 1a090e6 with an empty HOME. It ran the 208 unit tests, `signoff run signoff/cyclic_adc.toml`, which caught all three planted faults and ended with SIGNOFF OPEN on the one pending row, and `signoff run signoff/residue_amp.toml`, which ended with SIGNOFF PASS |
| F | `signoff sim signoff/cyclic_adc.toml flow --corner tt` with the flow configuration as committed, on the routed sequencer |

Rows that are not met, or whose part is not built yet, are listed in `signoff/pending` with the reason.

## Layout

residue_amp is drawn in Magic by `design/residue_amp/residue_amp_layout.tcl`, which places the kit's device generators and draws every wire by coordinates. Cs, Cf, the CMFB capacitors and both trim arrays share one array of 2 um MIM units in common centroid with a dummy ring, the input pair is split around the tail, and both halves are mirror-symmetric. `doc/residue_amp_layout.md` describes the floorplan.

![residue_amp layout](doc/img/residue_amp_layout.png)

| Figure | Value | Run |
|---|---|---|
| Area | 291.7 um by 282.5 um, 82,406 um2 | CI |
| DRC (KLayout and Magic), LVS | clean, match | CI |
| Planted layout fault (one CMFB unit on the wrong output) | caught by LVS | CI |
| OTA open-loop gain, extracted, tt / ss_cold / ff_hot | 80.9 / 81.5 / 77.4 dB | CI |
| Gain at codes 14 and 15, extracted, tt | 2.00036 and 1.99960 | CI |

The first drawn cell coupled its output wiring into the summing nodes and gave a gain of 1.9802 at mid code. Grounded shields now run beside the summing-node trunks (doc/notes/extracted_gain_coupling.md). The gain-trim bits sit right of the corridor, so that each bit's wiring scales with its weight (doc/notes/gain_trim_bit_wiring.md). Each Cs bottom plate once coupled about 8 fF to its own summing node beside the Cf line, so Cs and Cf now sit in rows of their own with grounded lines between the core rows (doc/notes/hold_charge_bottom_plate_coupling.md).

The n half of the switch row and of the OTA row is drawn as the mirror image of the p half, and the summing-node and Cs top-plate tracks form one mirrored stack between vss tracks. Every clock now couples within 0.003 fF alike to both summing nodes. The steps at the hold edges came from ctop_b coupling 7.4 fF more to one output than to the other and from up to 2.6 fF more static load on sumn than on sump, and both are balanced now (doc/notes/residue_amp_clock_balance.md).

The converter's rows simulate this extracted cell. Its wiring slowed the settling at ss_hot past the row, so the bias cell now gives the OTA 1.08 times its former currents (doc/notes/extracted_settling_bias.md). Its trim bits no longer add exactly, so the model measures every trim code (doc/notes/model_trim_codes.md). In RST-a the OTA's offset, amplified without feedback, once pushed the output common mode up to 76 mV above vcm through the output ties, and the replica set it about 20 mV low at every corner. A switch now joins the first-stage outputs in RST-a, the bias mirrors are larger and the replica current is 4.4% lower, so the start-up row and the common-mode row over the samples are met (doc/notes/reset_offset_common_mode.md). On the drawn cell one row is still missed and listed in `signoff/pending`, the hold-edge row at ss_hot.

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

Run the converter at typical on the nine DC inputs. This netlists the schematics, draws residue_amp, compiles the sequencer, simulates with residue_amp's extracted layout and prints each code against the ideal one:

    make sim

Run the long records on the real-number model, a histogram of 64 hits a code and a spectrum of 65,536 samples, into build/model:

    make model-records

Count the repeats that the tester procedure needs on the model with noise, over 200 seeds, from the parameters in `model/records/` (design review R11):

    make model-trim-repeats

The trim_gain bench runs the tester procedure only at tt and replays its codes at the other corners from `benches/records/tester_typical.txt`. The trim bench replays the procedure on its two unbalanced capacitor pairs from `tester_unbalanced_cs.txt` and `tester_unbalanced_cf.txt` in the same folder. Each record holds the fingerprint of its chain's deck, netlist included. After you change a cell or the procedure's deck, write the records again and commit them. Otherwise trim_gain fails at the other corners and trim fails. The three chains run at reltol 1e-4, the two unbalanced ones one after another, so this takes more than an hour:

    make tester-record

Run every test and the whole sign-off, as CI does:

    make test

`.ci/run` installs what the project uses and then calls `make test`.

## Run time

The clean-clone CI run of commit 1a090e6 on this 8-core machine took 29 min 50 s of wall time and 176.4 CPU minutes (174.4 user and 2.0 system, from `/usr/bin/time`), with no other work on the machine. That is within the 200 CPU minutes that let CI land within 120 minutes on a 2-core machine. The same benches cost about twice as much in the clean-clone runs of the previous commits on this machine: 364 CPU minutes and 57 min 34 s for 7903468, and 372 CPU minutes for 66caf42. The design change between them does not explain this. The whole-converter deck of adc_dc at tt on the cells of 6c0f173, run again with `signoff sim` on this machine after run CI, took 736 CPU seconds, against 811 for 1a090e6 in run CI and about 1700 in the run of 7903468. The cause of the difference between days was not found (doc/notes/ci_cpu_budget.md). A second clean-clone run, of 98d0e27, whose change over 1a090e6 is to documents alone, ran under `taskset -c 0,1` on two cores of the same machine. It took 1 h 18 min 13 s of wall time and 146.7 CPU minutes (145.1 user and 1.6 system), with the same verdicts and figures.

The command benches print the CPU time of each simulator run. In run CI these sums were:

| Bench | Runs | CPU minutes | In the run of 7903468 |
|---|---|---|---|
| adc_dc | 4 corners, the model's block decks at tt | 56.9 | 117.4 |
| trim_gain | 4 corners, the procedure's chain at tt only (18.9) | 23.3 | 49.8 |
| model | 4 corners | 28.4 | 19.0 |
| trim | tt, both chains replayed from their records | 1.9 | 4.8 |
| trim_sweep | 4 corners | 2.7 | 3.7 |

The deck benches print no CPU time, and their shares were not measured.

## Pins

The datasheet's pin table gives the sense of each trim code and what dout_ext holds after a normal conversion.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, analog and logic |
| vinp, vinn | in | differential input, full scale +-0.8 V around vcm |
| vrefp, vrefn, vcm | in | 1.25 V, 0.45 V and 0.85 V from the bench |
| ibias | in | 10 uA bias current, sunk by the macro |
| clk, rst_n | in | 3 MHz clock, active-low reset |
| gtrim[4:0] | in | gain trim in steps of about 0.04% |
| otrim[3:0] | in | offset trim in quarter-LSB steps; code 8 injects nothing |
| ext | in | extended conversion of 17 periods and 15 decisions |
| force_en, force_d[1:0] | in | replace D1 with force_d (01 is +1, 11 is -1, 00 is 0) |
| dout[9:0], valid | out | code, and a one-period pulse when it is new |
| dout_ext[14:0] | out | extended code, or the sum of a normal conversion's decisions on the same scale |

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
