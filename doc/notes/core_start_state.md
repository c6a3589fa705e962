# Enable latches at the operating point

The core benches start their first frame 0.333 us after the operating point. At ss_cold that frame ran while the core was still starting, and the extracted residue_amp converted -391.41 mV to code 201 against 261 in the hold_charge bench (doc/notes/ss_cold_first_frame.md).

## Cause

The clock is low at time zero, so the phi2 set of enables drives the switches, and the clock generator's phi2 enable latches are opaque. The operating point leaves each such latch in whichever of its two states the solver finds. A copy of the offset deck at ss_cold that printed the operating point gave rsta, rstb, ctop and chold all at 0 V, so every switch around the OTA was open. The outputs stood at 0 V, the summing nodes at 0.21 V and the tail at 0 V, so the OTA carried no current. At tt the same latches came out in RST-a, with rsta and ctop at the supply and the outputs at 0.847 V.

The transient then starts from an OTA without current, and at ss_cold its first stage takes more than a microsecond to recover. This is what the first-frame note measured. It is not the state in which the sequencer's reset leaves the core, which is RST-a.

## Fix

`benches/fixture/core_start.sp` sets the stored node of each phi2 enable latch to its RST-a value with `.ic`, so that the operating point holds the latches there and solves the rest of the core around them. The offset, hold_charge and settling decks and every deck that `adctools/core.py` writes include it. `benches/fixture/macro_start.sp` does the same for the core inside the macro, and the adc_dc and power decks include it. `benches/fixture/core_enables.py` writes both files from the sequencer's RST-a set in `adctools/core.py`. The start-up bench starts from zero with `uic` and does not use them.

## Results

Each run is `signoff sim` of one bench at one corner on this commit's netlists, with no mismatch unless named.

| Run | Before | With the fixture |
|---|---|---|
| Operating point at ss_cold, copy of the offset deck | rsta 0 V, outputs 0 V, tail 0 V | rsta 1.70 V, outputs 0.839 V, tail 0.235 V |
| offset at ss_cold, output common mode less vcm at the end of A1 | +144 mV (first-frame note) | -23.4 mV |
| offset at tt, the same | -16.5 mV | -16.5 mV |
| hold_charge at ss_cold, schematic | 0.070 mV, right code (run CI) | 0.0697 mV, right code |
| hold_charge at ss_cold, extracted residue_amp | code 201 against 261 | 0.0482 mV, right code |

The extracted run used a copy of `signoff/cyclic_adc.toml` in build/ that gives residue_amp its layout key. Both hold_charge runs were made before the bias change of doc/notes/extracted_settling_bias.md.
