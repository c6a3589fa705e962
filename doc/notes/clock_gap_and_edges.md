# Non-overlap gap and edges of the first clock generator

With minimum inverters the non-overlap gap was 0.2 to 0.8 ns and the top plates led the bottom plates by only 0.6 ns. The strobe was 85 ns long with four long devices in series, and the drive edges were 0.3 to 0.45 ns.

Long-channel inverters now follow each NOR (L = 9 um) and sit between the early and late taps (L = 2 um). The strobe uses two long devices and lasts 38 to 56 ns. The final drivers were halved, giving edges of about 0.5 to 1.2 ns.
