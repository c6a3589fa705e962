Design review
=============

The plan was reviewed before design work by readers who had no part in it.
They worked concrete cases through it and reported only faults that they
could show. The table keeps each fault, its severity, the fix or the reason
for none, and the test or run that covers it. The cases R11 and R12 came
from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - In reset the CMFB node was clamped while the OTA was shorted, so nothing held the output common mode at vcm. A 1% load mismatch moved it by 100 to 300 mV, and the CMFB capacitors stored that level.
     - high
     - Reset is split. RST-a ties the outputs to vcm and clamps the CMFB node. RST-b closes S1 with the CMFB working through its capacitors. The first stage's common-mode gain is held low by its tail, so the positive path through S1 stays at least 20 dB under the CMFB loop.
     - settling prints cm_rstb_v and cm_a1_v; loop prints cm_reset_margin_db and cm_positive_path_db; rows startup, reset_cm_margin and stability_cmfb. The 30-sample run of the common mode is not built yet (pending).
   * - R2
     - The offset-trim units stepped in every amplify phase and returned in the next hold, so their charge came back off before Cs sampled and every otrim code gave the same output code.
     - high
     - The units step once, at the start of A1, and return to vcm in RST-a. The input-referred step is half the step on r1.
     - trim_sweep prints offset_step_lsb from r1 at otrim 0, 8 and 15; the procedure's test raises when the offset code has no effect (tests/test_trim.py).
   * - R3
     - A bridge of another size than the units moved by about 6% against Cf between capacitor corners, because the MIM model's edge term changes. The gain after trim then missed 0.08% at ss_hot.
     - high
     - Every capacitor of residue_amp is a whole number of one MIM unit, and Cs and Cf have equal counts. The gain trim is bipolar, so code 15.5 needs no trim capacitance.
     - trim_sweep at every corner (rows gain_trim_range and gain_trim_step); trim_gain at every corner.
   * - R4
     - With gain 2 at code 16, a step of 0.035 to 0.040% could not give a range of 0.6% on the low-gain side.
     - medium
     - Gain 2 lies between codes 15 and 16, and the bridged unit is 1/(93 x 28) = 3.84e-4 of Cf by count.
     - trim_sweep over all 32 codes at every corner.
   * - R5
     - The reset, hold and common-mode loops lay wholly inside residue_amp, so no deck could break them.
     - high
     - residue_amp brings the OTA's own outputs and the output net out on separate pins, joined at the level above.
     - loop prints all five figures at every corner; the planted fault tests/faults/cmfb_polarity.patch must fail stability_cmfb.
   * - R6
     - Enables that changed on the falling clock edge, before phi1 had fallen, let a switch see the next half phase's enable for about 1 ns.
     - high
     - In clockgen each enable passes through a latch that is transparent only while its own phase is low.
     - clockgen_timing prints min_pulse_ns, top_bottom_gap_min_ns, overlap_ns and the non-overlap gaps at every corner; adc_dc covers +0.78 V.
   * - R7
     - An input pair small enough for a feedback factor of 0.45 had about 2 mV of offset sigma, and one sized for 1 mV cut the feedback factor to 0.3.
     - medium
     - The feedback factor is counted with the pair's gate capacitance, and the OTA offset budget is 1.5 mV sigma.
     - offset prints ota_offset_mv beside residue_mv over 30 samples; loop prints beta_amp; settling at every corner.
   * - R8
     - In hold, Cf alone closes the loop while Cs loads the output, and a 1.2 V step into hold needed about 200 ns to settle.
     - medium
     - The OTA is compensated for its worst configuration, which turned out to be reset, and a locked row holds the hold phase margin.
     - loop prints pm_hold_deg; settling judges the error 150 ns into H1 after a 1.18 V step, at every corner.
   * - R9
     - The plan never counted CI's CPU time.
     - medium
     - The plan gives frames per bench and a budget per frame, and the nine inputs share one deck.
     - The README gives the CPU time of one frame and the wall time of CI.
   * - R10
     - If S1 opens before S2, S2 pulls the stored offset to vcm.
     - medium
     - S2 opens at the end of RST-a before S1 closes, and S1 opens before the input gates.
     - offset, whose bench runs the real switch sequence; clockgen_timing orders the edges.
   * - R11
     - On a real part the trim measurement carries the input noise (0.30 mV rms budget). The most sensitive pair differs by 0.16 mV for half a gain step, and a few conversions leave 0.027% sigma of gain error, so many parts would miss 0.08%. Noiseless transients hide this.
     - high
     - Each DC setting of the procedure is to be repeated and averaged, with a count derived from the .noise estimate and checked on the model with noise over many seeds.
     - Not built yet: the model and the noise estimate come later. Listed in signoff/pending.
   * - R12
     - The sequencer runs in Icarus and draws no current in ngspice, so the power bench leaves out its share of the 0.8 mW.
     - medium
     - Until the routed sequencer is simulated as transistors, the power bench adds the logic budget of 30 uA to the measured power and prints both parts.
     - power prints analog_mw, logic_budget_mw and total_mw. Simulating the routed cells is listed in signoff/pending.
