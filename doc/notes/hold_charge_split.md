# Charge on Cf at the amplify-to-hold edge

The hold_charge bench converts -391.41 mV in one frame at tt with a relative tolerance of 1e-4 and reads the differential voltage across Cf, (sump - outp) - (sumn - outn), just before ctop starts to open and again 150 ns into the hold phase. On the first circuit it moved by -0.66, +0.70, -0.72 and +0.69 mV across the edges whose amplify phase used vrefp or vrefn (D = -1, +1, -1, +1), and by only 9 to 68 uV where D was 0. The whole step appears within the 0.5 ns in which ctop opens, 1.5 ns before the DAC switch opens and 2 ns before the strobe, and both ctop devices were already off when the DAC switch moved. The cause is therefore the split of ctop's own channel charge between the summing node and the Cs top plate. At that speed the Cs side looks into the DAC path, which was 287 Ohm through the NMOS at vrefn and 874 Ohm through the PMOS at vrefp (sampler bench, tt), so with D = +1 or -1 the two sides split the charge differently. Sizing the complement drivers for their 4.7 times larger gate load made the edges faster and raised the steps to 1.75 mV, which confirmed the mechanism.

The NMOS of the two DAC switches at vrefn is now 1.3 um wide, so both reference paths present about 870 Ohm. The ctop drivers open the switch slowly (pull-down 0.42/2 um, complement pull-up 2/1 um), so the channel charge leaves mainly through the still-conducting channel into the summing node on each side alike. The early-to-late phase stage (L = 4 um) keeps the DAC switches and the strobe at least 2 ns behind the moment both ctop devices pass mid-rail (clockgen_timing isolation_min_ns: 2.36 at tt, 2.96 at ss_cold, 2.02 at ff_hot). The steps with D = +1 or -1 fell to +0.005 to +0.080 mV at tt (run made before rsta moved to the late phases, which does not touch these edges) and to -0.006 to +0.038 mV at ss_cold.

What remains is a step of about -0.34 mV per volt of residue, seen alone where D = 0 (-11 to -93 uV at tt and -9 to -55 uV at ss_cold, for residues of 34 to 275 mV), together with about -0.08 mV times D at tt. The worst step is 0.093 mV at tt and 0.0545 mV at ss_cold against the 0.05 mV row. It comes from the same ctop charge, split by summing-node impedances that follow the output operating point, so it needs charge cancellation at the summing node (dummy switches or a smaller ctop in residue_amp). The row hold_charge stays pending until then.
