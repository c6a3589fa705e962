# Bias mirror ratio drift

With a 12 to 1 mirror, the tail carried 69 uA instead of 60 uA and the second-stage drivers about 65 uA instead of 55 uA, so the CMFB clamp level no longer matched the output stage.

The tail diode was resized to W = 3.9 um, and the bias cell's one-third replica of one side's load, driver and sink now tracks the CMFB node within 0.5 mV.
