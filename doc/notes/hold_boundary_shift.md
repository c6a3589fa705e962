# Residue shift at the amplify-to-hold boundary

With an input of -780.47 mV (the centre of code 12) the converter gives code 13 at tt, which meets the 1 LSB row only at its limit. A probe run of the adc_dc deck on that input alone, with the output net and the summing nodes saved and a tolerance of 1e-4 (a scratch deck, not kept), shows the first residue exact within 20 uV, but from A2 on each residue is about 1 mV off. The output moves by about +0.5 mV between the end of an amplify phase and the end of the following hold when D is -1 and the residue is large and negative, while the differential summing node returns to the same 0.15 mV.

Some charge therefore moves onto Cf at that boundary. The cause is not found yet. The candidates are charge injection of the Cs top-plate switches that the unequal output stages turn into a differential error, and a coupling of the comparator kickback. The conversion_corners row has a 2 LSB limit, so this is recorded here and stays under study.
