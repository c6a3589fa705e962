# Positive common-mode path in reset only 14 dB under the CMFB loop

With S1 closed in RST-b, the input common mode reaches the output through both stages without inversion. This path was only 14 dB under the CMFB loop, against the 20 dB the plan requires. The tail sat near triode at 0.27 V, and the gates of the output sinks diluted the CMFB capacitors.

The tail is now W/L 21, the sinks are W = 18 um and L = 1.5 um, and each CMFB capacitor is 14 MIM units. The path is now 21.8 to 23 dB under the loop at every corner.
