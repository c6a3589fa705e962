Design review
=============

The plan was reviewed before design work by readers who had no part in it.
They worked concrete cases through it and reported only faults that they
could show. The table keeps each fault, its severity, the fix or the reason
for none, and the test or run that covers it. The cases R11 and R12 came
from a second reading of the plan, and R13 to R20 from a review of the first
converter, its netlists, its notes and a clean-clone CI run.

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
     - make model-trim-repeats runs the procedure on the model with its .noise estimate over 200 seeds (model/records/trim_repeats.txt). No count up to 64 repeats keeps 99% of parts within 0.08% (96% at 64), because the procedure's gain root lies 1.3 codes low on the model, which depends on the comparator thresholds (doc/notes/procedure_noise_and_threshold.md). Listed in signoff/pending.
   * - R12
     - The sequencer runs in Icarus and draws no current in ngspice, so the power bench leaves out its share of the 0.8 mW.
     - medium
     - Until the routed sequencer is simulated as transistors, the power bench adds the logic budget of 30 uA to the measured power and prints both parts.
     - power prints analog_mw, logic_budget_mw and total_mw. Simulating the routed cells is listed in signoff/pending.
   * - R13
     - The differential voltage across Cf moved by 0.32 to 0.72 mV at each amplify-to-hold edge with D = +1 or -1 and stayed. The review suspected the DAC switches' unequal charge.
     - high
     - Both ctop devices were already off when the DAC opened, so the step is ctop's own channel charge, split by the unequal DAC paths behind Cs (287 Ohm at vrefn, 874 Ohm at vrefp). The vrefn NMOS is now 1.3 um (both paths about 870 Ohm), ctop opens slowly and 2 ns ahead of any DAC or strobe edge, and the summing-side ctop has a half-width dummy. About -0.34 mV per volt of residue remains.
     - hold_charge prints cf_step_max_mv at every corner (row hold_charge, 0.05 mV, pending); clockgen_timing prints isolation_min_ns (row clock_isolation). See doc/notes/hold_charge_split.md.
   * - R14
     - The residue missed 0.05% in 150 ns at ss_hot (0.145%) and ss_cold (0.084%).
     - high
     - The error against time at ss_hot showed a dead time of about 24 ns from the clock edge and then a single time constant, so bandwidth set it. The Miller capacitor is now 2.05 pF for amplify and hold, and a second one joins it only in reset (doc/notes/reset_compensation.md), which more than doubles the amplify bandwidth at ss_hot. An output common-mode kick at the start of RST-b also delayed A1, and the reset capacitor is now precharged in RST-a.
     - settling at every corner (row residue_settling). On the schematic 0.014% at ss_hot and 0.001% at tt; the ss_cold figure and the extracted figures are in the README.
   * - R15
     - The OTA gain came from a cross-coupled load at 0.97 of its diode. Over 30 samples at tt it spread from 70.5 to 76.9 dB, and ff_hot gave 70.7 dB.
     - medium
     - The first stage has current-source loads with a resistive common-mode sense (doc/notes/first_stage_ratio_gain.md), so its gain is gm1 times 800 kOhm with no device ratio in it. The drivers are L = 2 um.
     - ota_gain at every corner (ota_dc_gain) and over 30 samples at tt and ff_hot (row ota_gain_mismatch, at least 72 dB): 80.6 to 80.8 dB at tt and 76.9 to 77.2 dB at ff_hot on the schematic.
   * - R16
     - The stored offset came from S1, whose PMOS carried about 4.7 times the NMOS gate area at the summing node: 0.528 mV sigma on the first residue.
     - high
     - S1, ctop and chold are NMOS only at vcm, with half-width dummies on the summing or Cs side. S1 is 4 um wide.
     - offset over 30 samples at tt (row residue_offset): 0.200 mV sigma on the schematic, 0.103 mV after H0, OTA offset 1.11 mV sigma.
   * - R17
     - 5 LSB at ss_cold on -391.41 mV.
     - high
     - A latched DAC select changed while ctop, driven by a gate with three PMOS in series, was still closed at ss_cold, so 0.4 V on Cs reached Cf. ctop now opens at least 2 ns before any DAC edge at every corner, and no DAC drive changes inside an amplify phase. The comparator decides in 10.3 ns at 0.1 mV at ss_cold.
     - adc_dc at every corner (conversion_corners); clockgen_timing rows clock_isolation and clock_dac_steady; comparator row comparator_decision. See doc/notes/ss_cold_code_error.md.
   * - R18
     - The start-up figure was the bench's first sample instant (3.333 us at every corner).
     - low
     - Reset is released at the end of the 1 us supply ramp and the first three frames are judged.
     - startup at every corner (row startup). See doc/notes/startup_first_sample.md.
   * - R19
     - The trim rows had 2.5% (step) and 0.35% (range) of room against the MIM mismatch.
     - medium
     - Over 30 samples at tt every sample met both rows, with 0.00012% sigma of step and 0.0010% of range, far less than estimated. The gain shunt is 60 units instead of 61, which moves the bridged unit by 1.1% and trades step margin for range margin.
     - trim_sweep over 30 samples at tt, one run (doc/notes/trim_step_window.md); trim_sweep at every corner.
   * - R20
     - CI cost 513 CPU minutes and would not land on a 2-core machine.
     - high
     - Command benches run their decks one after another. The trim sweep is an AC analysis of the amplify configuration (35 s a corner instead of about 50 minutes). The co-simulated sequencer triples the time points at every clock edge, so the tester procedure, settling, offset and hold_charge run on the analog core with its enables from sources, and settling stretches one frame instead of running three. The tester procedure runs only at tt, and the other corners replay its codes from a record that the deck's fingerprint checks. The unbalanced trim replays its two chains from records of the same kind, made at reltol 1e-4 by make tester-record. The whole-converter benches and the offset samples still keep the whole run above 200 CPU minutes.
     - The README gives the CPU time of the last whole run; the budget is listed in signoff/pending. See doc/notes/ci_cpu_budget.md, cosim_timestep_cost.md and trim_run_cost.md.
