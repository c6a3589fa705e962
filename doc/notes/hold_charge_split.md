# Charge on Cf at the amplify-to-hold edge

The hold_charge bench converts -391.41 mV in one frame at tt with a relative tolerance of 1e-4 and reads the differential voltage across Cf, (sump - outp) - (sumn - outn), just before ctop starts to open and again 150 ns into the hold phase. On the first circuit it moved by -0.66, +0.70, -0.72 and +0.69 mV across the edges whose amplify phase used vrefp or vrefn (D = -1, +1, -1, +1), and by only 9 to 68 uV where D was 0. The whole step appears within the 0.5 ns in which ctop opens, 1.5 ns before the DAC switch opens and 2 ns before the strobe, and both ctop devices were already off when the DAC switch moved. The cause is therefore the split of ctop's own channel charge between the summing node and the Cs top plate. At that speed the Cs side looks into the DAC path, which was 287 Ohm through the NMOS at vrefn and 874 Ohm through the PMOS at vrefp (sampler bench, tt), so with D = +1 or -1 the two sides split the charge differently. Sizing the complement drivers for their 4.7 times larger gate load made the edges faster and raised the steps to 1.75 mV, which confirmed the mechanism.

The NMOS of the two DAC switches at vrefn is now 1.3 um wide, so both reference paths present about 870 Ohm. The ctop drivers open the switch slowly (pull-down 0.42/2 um, complement pull-up 2/1 um), so the channel charge leaves mainly through the still-conducting channel into the summing node on each side alike. The early-to-late phase stage (L = 4 um) keeps the DAC switches and the strobe at least 2 ns behind the moment both ctop devices pass mid-rail (clockgen_timing isolation_min_ns: 2.36 at tt, 2.96 at ss_cold, 2.02 at ff_hot). The steps with D = +1 or -1 fell to +0.005 to +0.080 mV at tt (run made before rsta moved to the late phases, which does not touch these edges) and to -0.006 to +0.038 mV at ss_cold.

What remains is a step of about -0.34 mV per volt of residue, seen alone where D = 0 (-11 to -93 uV at tt and -9 to -55 uV at ss_cold, for residues of 34 to 275 mV), together with about -0.08 mV times D at tt. The worst step is 0.093 mV at tt and 0.0545 mV at ss_cold against the 0.05 mV row. It comes from the same ctop charge, split by summing-node impedances that follow the output operating point, so it needs charge cancellation at the summing node (dummy switches or a smaller ctop in residue_amp). The row hold_charge stays pending until then.

## Third attempt

Three changes were tried one at a time on the schematic, each in a scratch copy of commit 357827d, with `signoff sim signoff/cyclic_adc.toml hold_charge --corner tt` (about 240 CPU seconds each). None meets the row, and none is taken.

| Change | Worst step at tt | Steps with D = +1 or -1 | Steps with D = 0 |
|---|---|---|---|
| None (run CI of the README) | 0.088 mV | | |
| ctop dummies MDCTP and MDCTN at full width, 4 um | 0.095 mV | -0.050, +0.094, -0.095, +0.091 mV | -0.006 to -0.057 mV |
| ctop switches MNCTP and MNCTN halved to 2 um, dummies 1 um | 0.062 mV | -0.040, +0.062, -0.059, +0.060 mV | -0.003 to -0.033 mV |
| clockgen's lead stage at L = 8 um, so the DAC and the strobe open about 4 ns after ctop instead of 2 | 0.087 mV | -0.062, +0.087, -0.086, +0.084 mV | -0.004 to -0.036 mV |

A full-width dummy does not help, so the step is not the summing-node share of the channel charge that a dummy cancels. A later DAC edge does not help either, so the step does not come from the DAC switches opening while ctop still conducts. It falls with the size of ctop, but only to two thirds when the switch is halved, so about 0.03 mV of it comes from elsewhere. The longer lead also breaks the clock rows at ss_cold (`signoff sim` of clockgen_timing there: largest non-overlap gap 8.33 ns against 8, and 18 DAC edges inside amplify phases), and the halved switch moves the Cs pole from about 300 MHz to 150 MHz, whose effect on settling and the loop rows was not run.

What remains points at a part of the ctop charge that follows the DAC level and is not cancelled by a dummy on the summing side, for example the Cs top-plate side of the split, or the hold switch chold that closes onto the Cs top plate after ctop opens. A probe that saves the charge on ctp, ctn, sump and sumn through the edge is the next step. The row stays in `signoff/pending` with the figure of run CI.
