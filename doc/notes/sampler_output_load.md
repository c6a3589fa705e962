# Sampler parasitics on the output net

The lvt PMOS at its minimum length of 0.35 um has a large channel capacitance, so the closed cso and flip gates put about 140 fF on each output net in hold. Halving their widths lowers this only to 125 fF and doubles their resistance.

The widths were kept at 4/8 um, equal to the stand-in of the loop bench, so the loop results hold with the real sampler.
