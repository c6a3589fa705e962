# Extracted wiring loads of residue_amp

The drawn residue_amp puts far more capacitance on its inner nets than the schematic's estimated wire loads (CW0 to CW7). Magic's extraction (parasitics "c") gives about 155 fF on each summing node against 5 fF, 136 to 138 fF on the gain-trim bridge nodes against 4 fF, 87 to 89 fF on the offset-trim bridge nodes against 2 fF, and 175 to 183 fF on the OTA outputs against 5 fF. About 0.5 fF of every MIM unit's total comes from the kit's unit cell itself, because the extraction adds a plate-to-plate capacitance beside the device, so Cs, Cf and the trim units each gain about 0.8 fF a unit with the straps. The same happens on the Miller capacitors (about 102 fF each). The rest is the m4 lines across the array rows, the m3 trunks to the channel, and the channel tracks. With these loads, the loop bench at ff_hot gives a reset phase margin of 53.1 degrees against 61.8 degrees on the schematic, with the feedback factor in amplify down from 0.291 to 0.249 and the amplify unity-gain frequency down from 10.9 to 8.7 MHz. At tt the reset margin falls from 67.6 to 61.3 degrees, and the settling bench at ss_hot gives 0.194% against 0.145% on the schematic. Separate schematic runs at ff_hot with one load each moved the reset margin by -2.8 degrees for 150 fF on each summing node, -2.3 degrees for 70 fF on each first-stage output, -1.4 degrees for 75 fF on each OTA output, and +2.1 degrees for 102 fF across each Miller capacitor.

In the layout, the bridge-node switches of the p side sit above the array on their own channel, those of the n side sit under the array beside the trunks, the nulling resistors sit beside the OTA, and the sensitive trunks and tracks are spaced wider. Cs and Cf swap their top-plate lines from row to row, so their extracted extras agree within 0.3 fF of 23 fF. The reset phase margin is not recovered by these steps, so the compensation and the summing-node budget must be set again from the extracted netlist.
