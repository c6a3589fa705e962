# Mirror and replica ratios that moved with the corner

The tail mirror (diode 3.9 um, one finger, against 42 um in six fingers of 7 um), the replica of the output stage in the bias cell and the first-stage loads used different finger widths, which the kit's models put in different size bins. Their current ratios then differed from the width ratios by several percent, differently at each corner, and the clamp level from the replica no longer matched the output stage. The extracted core settled with its output common mode 74 mV above vcm at ss_cold, and the settling bench missed there.

Every mirror pair and every replica device now uses the finger width of the device it copies: the tail diode is one 7 um finger at 10 uA, the replica load one 9.83 um finger at a third of a load, the replica driver two 12 um fingers and the replica sink one 6 um finger. The common mode still sits 16 to 31 mV above vcm in the offset bench's first frame on the extracted core, so this was not the whole cause, and the reset common-mode row stays pending.
