# Transmission gates that do not conduct at mid-rail

At ss_cold (1.7 V, -20 C) a transmission gate of standard devices barely conducts at 0.85 V, because both thresholds rise with cold and with body effect. S1, the ties and the top-plate switches sit at that level.

Every switch in residue_amp is now a transmission gate of lvt devices, the NMOS at L = 0.15 um and the PMOS at L = 0.35 um with twice the width. S1 measures about 1 kOhm at ss_cold.
