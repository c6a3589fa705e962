# Comparator offset of 28 to 32 mV sigma

No standard device keeps the reference pair working at ss_cold with its gates at 0.45 V and 1.25 V, so the inputs are native devices (nfet_03v3_nvt). With them the gain from input to latch is about one, and the kit scales the threshold mismatch of narrow or short native devices by 1.7 to 2.4, which gave 28 to 32 mV of offset sigma.

The latch NMOS are now 4/1 um, the drain switches 8/0.3 um, the tail current is limited, and the input units are 1/0.9 um. A 29-seed run at tt gave 12.3 mV sigma, which leaves the worst threshold error near 44 mV against the 60 mV budget.
