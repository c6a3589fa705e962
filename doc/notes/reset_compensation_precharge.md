# Output common-mode kick at the start of RST-b

With the reset compensation capacitors switched in by rstb alone, their switch-side plates floated through the rest of the frame. When rstb closed the switches, those plates met the outputs at a different level and the output common mode fell to 0.61 V at ss_hot and recovered only by the end of H0. The first residue then missed 0.05% at ss_hot (0.076%, settling bench on the schematic) and cm_rstb_v read 0.740 V.

A second pair of switches, MXAP and MXAN, closes the same capacitors onto the outputs during RST-a, while the ties hold the outputs at vcm, so the plates start RST-b at the output level. cm_rstb_v is now 0.835 V at ss_hot and the settling error 0.014%.
