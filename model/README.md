# Real-number model

## Design

`adc_core_model.sv` models the analog core of the converter in real numbers around the sequencer RTL, which it instantiates unchanged. At each clock edge it reads the enable set that the clock generator would latch for the coming half phase and acts on it, so every conversion runs through the sequencer's own phases, decision registers and code assembly. The model runs in Icarus Verilog (`iverilog -g2012`) and is not meant for synthesis.

| Enables of the half phase | What the model does |
|---|---|
| TRACK falls | samples the input, `sampled = sample_gain vin + noise_sample n` |
| RSTA or RSTB | resets the output to zero |
| FLIP with CSO in phi2 (H0) | puts the held input on the output |
| AMP | forms the next residue with the DAC at D (below) |
| HOLD after an amplify phase | adds the hold step of that phase's D |
| FLIP in phi2, at its end | strobes both comparators |

In an amplify phase the DAC level D comes from the comparator outputs latched at the end of phi1 when CMP is set, or from FORCEP and FORCEN in a forced A1. Plus is hi and not lo, minus is lo and not hi, and both high gives zero, as in the clock generator. The residue is

    target = G r - D (G - 1) Vref + offset
    r      = target - step (a + b |step|) + noise_residue n,   step = target - r

where G is the gain at the gtrim code, G - 1 is the DAC gain Cs / (Cf + Ctrim), a and b are settling_linear and settling_quadratic, and n is a standard normal draw. The offset is the first offset at the otrim code in A1, where the offset-trim units leave vcm, and the cycle offset in every later amplify phase.

At a strobe each comparator compares the residue with its threshold, plus its own noise draw. A comparator that decides takes t = decision_offset + decision_tau ln(1 V / |overdrive|), stopped at zero, and its output moves to the new level at that time. A comparator that has not decided within decision_window ends with its output low, so a slow decision gives D = 0.

Noise comes from `$dist_normal` on the seed that you give, and a noise of zero draws nothing. The comparator noise is drawn only within 8 sigma of a threshold, where it can change a decision.

## Parameters

The model takes its figures from a JSON file with exactly these keys. `adctools/model.py` checks the file, fails with a message on a missing, unknown or non-numeric key, and writes the flat file that the model reads with `+model_parameters=FILE`. The model fails in turn on a missing or misnamed line of that file.

| Key | Unit | Meaning |
|---|---|---|
| corner, source | text | corner name and origin of the figures, printed only |
| vref | V | vrefp minus vrefn as the DAC applies it |
| sample_gain | ratio | held input after H0 over vin |
| gain | 32 ratios | residue gain G at each gtrim code |
| first_offset_mv | 16 mV | offset on r1, output-referred, at each otrim code |
| cycle_offset_mv | mV | offset added to r2 to r14, output-referred |
| hold_step_mv | 3 mV | change of the residue at the amplify-to-hold edge for D = -1, 0, +1 |
| threshold_hi_mv, threshold_lo_mv | mV | comparator thresholds on the residue |
| settling_linear | ratio | share of each residue step not settled |
| settling_quadratic | 1/V | further share per volt of step |
| noise_sample_mv | mV rms | input-referred noise at the sample |
| noise_residue_mv | mV rms | output-referred noise on each residue |
| noise_comparator_mv | mV rms | comparator input noise |
| decision_tau_ns, decision_offset_ns | ns | comparator decision time |
| decision_window_ns | ns | strobe to latch, shorter than phi1 |

`tests/cases/model_ideal.json` is an ideal converter. Its gain is exactly 2 at gtrim 16 with steps of 0.0385%, its otrim steps are 0.78125 mV on r1 with zero at code 8, and it has no noise, no settling error and no hold step.

## Use

Call the driver from Python. Each function compiles the model and runs one Icarus process in the folder that you give, and raises on a compile error, a failed run, a missing or unparsed output line and a wrong count of codes.

| Function | Returns |
|---|---|
| `convert(params, conversions, folder, seed)` | the code of each conversion, dout or dout_ext for an extended one |
| `histogram(params, gtrim, otrim, folder, seed, hits)` | DNL and end-point INL in LSB from a ramp 8 LSB beyond full scale on each side, their largest magnitudes, and the missing codes |
| `spectrum(params, gtrim, otrim, folder, seed, samples)` | SNDR in dB of a tone 0.1 dB under full scale with the prime number of cycles nearest to 1 kHz |
| `static_codes(params, gtrim, otrim, inputs)` | the codes of the same equations worked out in numpy, without noise |

Each conversion is a dict with vin in volts, gtrim, otrim, ext (a bool) and forced (None, -1, 0 or +1). The inputs of the histogram and the spectrum are the values at each sampling instant, and each is held for its whole frame.

## Long records

The long records are the model's figures that the datasheet cites. Run them into `build/model` with:

    make model-records

This takes the typical parameters recorded from a model bench run, `model/records/parameters_tt.json`, with their noise estimates. It runs the tester procedure's six extended conversions on that model with seed 1 and applies the codes that the procedure chooses, as the model bench does. It then runs a histogram of 64 hits a code (66,560 conversions) and a coherent tone of 65,536 samples (263 cycles, 1003.3 Hz), both with the same seed. The whole run takes about 80 CPU seconds.

| File | Contents |
|---|---|
| build/model/linearity.txt | DNL and end-point INL of codes 1 to 1022 in LSB |
| build/model/spectrum.txt | power of bins 1 to 32,768 in dBFS, where 0 dBFS is a sine of 512 codes peak |
| build/model/records.txt | the run's figures and the CPU seconds of its Icarus runs |
| model/records/long_records_tt.txt | records.txt under a header that names its command, parameter file and seed, committed |

Each file names its run, by default `model records of` the checked-out commit, with its parameter file, seed and trim codes. `doc/plots.py --records build/model` draws the datasheet's DNL, INL and spectrum plots from the first two. Give other figures with `make model-records MODEL_PARAMETERS=FILE MODEL_SUMMARY=FILE`, and fixed codes with `python3 model/records.py --gtrim CODE --otrim CODE`.

## Parameters from block benches

The model bench, `benches/model.py`, takes every parameter from decks that it runs through the run's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, one after another, in `adctools/modelparams.py`. adc_dc runs the same decks at tt for its comparison with transistors.

| Key | Deck | How |
|---|---|---|
| gain | small-signal deck: residue_amp, bias and sampler held in A1, AC at 20 kHz | 1 + the transfer from the differential reference, one AC case for each of the 32 gain codes, since on the drawn cell the bits do not add exactly (doc/notes/model_trim_codes.md) |
| first_offset_mv | small-signal deck and core transient | r1 of the transient at otrim 8, plus each code's charge step from an AC case that drives both references with their steps from vcm, one case for each of the 16 offset codes |
| cycle_offset_mv | core transient | mean of the offsets that A2 (D 0) and A3 (D -1) show against G r' - D (G - 1) Vref |
| hold_step_mv | core transient | end of hold less end of amplify, after A3 (D -1), A2 (D 0) and A1 (D +1) |
| settling_linear | core transient | share of the A1 step not settled one half period in, against its end two half periods in; settling_quadratic is zero |
| sample_gain, vref | core transient | held input at the end of H0 over the +0.3 V input, and vrefp - vrefn in A1 |
| threshold_hi_mv, threshold_lo_mv | comparator deck | binary search of 9 steps on both comparators at once, strobe every 50 ns, first strobe against the decision |
| decision_tau_ns, decision_offset_ns | comparator deck | slower comparator at 10 mV and 2 mV of overdrive |
| noise_sample_mv | small-signal deck, .noise | RST-b configuration, mean of the voltages across Cs and Cf, 250 kHz to 100 GHz |
| noise_residue_mv | small-signal deck, .noise | output in the amplify configuration and the voltage across Cs in hold, root sum of squares |
| noise_comparator_mv | none | 1 mV, assumed; no .noise analysis applies to a regenerating latch |
| decision_window_ns | none | the half period less the largest non-overlap gap of 8 ns |

The core transient is one conversion of +0.3 V on the analog core with the sequencer's enables from sources, D forced to +1, 0 and -1 in A1 to A3 and A1 held for two half periods, at a relative tolerance of 1e-4 (doc/notes/model_transient_tolerance.md). The noise figures are estimates from .noise, because ngspice has no periodic noise analysis, and the bench says so where it prints them.

## Model bench

The model bench runs the block decks at the run's corner, and again through a typical header made from the corner's by swapping its models, temperature and supply, unless the run is at tt. It runs the tester procedure, one extended conversion of each setting, on the model with the typical parameters and their noise, and applies the chosen codes to the model at the corner. It then prints these figures, all from the model:

| Figure | Record |
|---|---|
| dnl_max_lsb, missing_codes, inl_max_lsb | code-density histogram of 64 hits a code (66,560 conversions), end-point INL |
| sndr_db | coherent tone of 4096 samples, 17 cycles (1037.6 Hz), 0.1 dB under full scale |
| gtrim, otrim | codes that the procedure chose on the typical model |
| noise_input_mv | input-referred thermal noise of the corner's parameters, an estimate from .noise |

Each run writes its parameters to parameters_corner.json and parameters_typical.json in its run folder. The files in `model/records/` are copies from the runs listed in the project README.

## Trim repeats

`make model-trim-repeats` runs the tester procedure on the typical model with noise over 200 seeds, with each DC setting converted 1, 2, 4, 8 and 16 times and averaged, and judges the chosen gain code by the gain at every recorded corner. It writes `model/records/trim_repeats.txt` with the spread of the chosen codes and the share of parts within 0.08% for each count (design review R11).

## Logic bench

`benches/logic.py` runs two Icarus benches and prints `failures` and `unknown_outputs`. The first, `tests/cases/sequencer_tb.sv`, drives the sequencer's comparator pins directly and holds the reset test. The second, `tests/cases/adc_model_logic_tb.sv`, converts 54 planned frames on the model with the ideal figures and checks each code against a reference of the ideal algorithm inside the bench.

| Case | Frames |
|---|---|
| Normal conversions across the range, on the thresholds and at fixed-seed inputs | 27 |
| Over-range inputs of +0.85 V and -0.85 V, which must give 1023 and 0, one of them extended | 3 |
| Extended conversions, and a normal one after them | 4 |
| Forced D1 of +1, 0 and -1, normal and extended, with and against the input | 9 |
| Both comparators high, with crossed thresholds | 3 |
| Comparators too slow for the window | 2 |
| Reset in period 6 of a normal frame and in period 14 of an extended one | 6 |

On every clock cycle the bench also checks that valid is high for one period in period 1 of the following frame, once a frame, and that the codes change only with valid.

## Limits

The model has no output swing limit, so an over-range residue keeps growing and every later decision stays at its rail. The offset-trim charge is taken to follow the sequencer's enables exactly, with no timing of its own. In Icarus the unchanged sequencer RTL costs about as much as the model itself, about 1.8 million host instructions a conversion in all, so a histogram of 64 hits a code takes about half a CPU minute.
