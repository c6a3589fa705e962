# Extracted wiring loads of residue_amp

The first drawn residue_amp spread over about 92,000 um2 and ran every net through one long channel, so its inner nets carried far more wiring capacitance than the schematic assumed: about 155 fF on each summing node, 136 to 138 fF on the gain-trim bridge nodes, 87 to 89 fF on the offset-trim bridge nodes and 175 to 183 fF on the OTA outputs. The redrawn layout for the redesigned OTA puts the array right over the input pair, brings the top-plate trunks down a corridor on the symmetry axis, keeps the large capacitors and the 800 um resistors in a far row under a second channel, and puts the p-side bridge-node resets above the array. This lowers the totals on the summing nodes, the outputs and the first-stage outputs by 6 to 36% and the cell area to 78,733 um2, but most nets stay well above the targets, and gbn and gbp carry more than before. The table gives the total of Magic's C lines on each net (parasitics "c"), which `make layout-loads` prints after `signoff extract signoff/residue_amp.toml residue_amp`. The first layout's figures come from the same command on the first layout with its own schematic. A part of each total is the MIM devices' own plate-to-plate capacitance beside the device, which scales with plate area (0.088 fF/um2 on the 32 um and 12 um plates) and is about 0.5 fF on each 2 um unit. The last column subtracts that estimate.

| Net | First layout (fF) | This layout (fF) | Of which MIM plates, estimate (fF) | This layout beyond the devices (fF) | Target (fF) |
|---|---|---|---|---|---|
| sump | 155.3 | 131.7 | 15 | 117 | 40 |
| sumn | 153.3 | 123.7 | 15 | 109 | 40 |
| gbp | 136.2 | 142.1 | 47 | 95 | 17 |
| gbn | 138.4 | 150.1 | 47 | 103 | 17 |
| obp | 86.8 | 68.0 | 17 | 51 | 17 |
| obn | 88.9 | 89.3 | 17 | 72 | 17 |
| ota_outp | 175.3 | 129.2 | 90.5 (CCP) | 39 | 80 with outp |
| ota_outn | 182.5 | 128.7 | 90.6 (CCN) | 38 | 80 with outn |
| outp | 116.3 | 93.6 | 7 | 87 | 80 with ota_outp |
| outn | 144.5 | 93.0 | 7 | 86 | 80 with ota_outn |
| fp | 75.6 | 64.7 | 12.7 (CRP) | 52 | 40 |
| fn | 72.9 | 68.5 | 12.7 (CRN) | 56 | 40 |
| xc | not drawn | 97.8 | 25.4 (CRP, CRN) | 72 | |
| vcmfb | 102.2 | 106.4 | 14 | 92 | |

Most of what remains lies in the array itself. Every array row carries its top-plate nets on m4 lines that run the full row width, about 100 um with the 34 um corridor between the inner columns, and each line puts about 0.076 fF/um on the substrate and couples to the plates and bottom-plate tracks of its own row. The summing nodes have four such lines each and the gain-trim bridge nodes six. The n-side bridge nodes add a main-channel track of 90 to 110 um to their reset switches at the outer end of the switch row, which is why gbn and obn carry more than gbp and obp. Two trials on this layout moved little. Columns 4.8 um apart instead of 5.6 um lowered sump by 2.6 fF. Adding a 5.6 um row pitch with the lines 2.2 um off the unit centre lowered it by 4.1 fF more, but that layout failed capm.11 and grew to 90,978 um2, so both trials were dropped.

To reach the targets, the array must be drawn again so that units connect to their neighbours without full-width lines. Units of one net can abut with their top plates joined by short m4 straps. Cs and Cf can each take whole rows in a common-centroid row order, which halves the line length per net but gives up the unit-by-unit interleaving that now keeps the extracted extras of Cs and Cf within 0.1 fF of each other. The n-side bridge-node switches can move under their trim blocks at the array's edge. With these loads the loop bench still meets every stability row at ff_hot and ss_cold on the extracted cell, and the tightest figure is pm_hold_deg at 62.8 degrees at ff_hot against 69.5 degrees on the schematic.

The shield trunks that later came into the corridor to keep the residue gain, described in `doc/notes/residue_amp_gain_coupling.md`, add grounded capacitance to the inner nets. The same command then gives 139.9 fF on sump, 129.1 fF on sumn, 146.5 fF on gbp, 154.3 fF on gbn, 70.6 fF on obp, 92.0 fF on obn, and 98.9 fF on each of outp and outn. The other nets in the table do not change.

The trim bits later moved right of the corridor (`doc/notes/gain_trim_bit_wiring.md`), which brings the wiring of the gain-trim bridge nodes down to 134.5 fF on gbp and 140.7 fF on gbn. That is still about 5% of their capacitance, against the 2% that the plan asks for. The trim unit stays within its tolerance, and the range at ff_hot keeps 1.2% of margin.
