# Extracted wiring loads of residue_amp

The first drawn residue_amp spread over about 92,000 um2 and ran every net through one long channel, so its inner nets carried far more wiring capacitance than the schematic assumed: about 155 fF on each summing node, 136 to 138 fF on the gain-trim bridge nodes, 87 to 89 fF on the offset-trim bridge nodes and 175 to 183 fF on the OTA outputs. The redrawn layout for the redesigned OTA puts the array right over the input pair, brings the top-plate trunks down a corridor on the symmetry axis, and keeps the large capacitors and the 800 um resistors in a far row under a second channel. This lowers the totals on the summing nodes, the outputs and the first-stage outputs by 6 to 36% and the cell area to 75,762 um2, but most nets stay well above the targets, and the gain-trim bridge nodes got worse. The table gives the total of Magic's C lines on each net (parasitics "c"), which `make layout-loads` prints after `signoff extract signoff/residue_amp.toml residue_amp`. The first layout's figures come from the same command on the first layout with its own schematic. A part of each total is the MIM devices' own plate-to-plate capacitance beside the device, which scales with plate area (0.088 fF/um2 on the 32 um and 12 um plates) and is about 0.5 fF on each 2 um unit. The last column subtracts that estimate.

| Net | First layout (fF) | This layout (fF) | Of which MIM plates, estimate (fF) | This layout beyond the devices (fF) | Target (fF) |
|---|---|---|---|---|---|
| sump | 155.3 | 132.6 | 15 | 118 | 40 |
| sumn | 153.3 | 124.5 | 15 | 110 | 40 |
| gbp | 136.2 | 159.5 | 47 | 112 | 17 |
| gbn | 138.4 | 147.4 | 47 | 100 | 17 |
| obp | 86.8 | 89.4 | 17 | 72 | 17 |
| obn | 88.9 | 86.4 | 17 | 69 | 17 |
| ota_outp | 175.3 | 129.2 | 90.5 (CCP) | 39 | 80 with outp |
| ota_outn | 182.5 | 128.7 | 90.6 (CCN) | 38 | 80 with outn |
| outp | 116.3 | 93.1 | 7 | 86 | 80 with ota_outp |
| outn | 144.5 | 92.5 | 7 | 86 | 80 with ota_outn |
| fp | 75.6 | 64.7 | 12.7 (CRP) | 52 | 40 |
| fn | 72.9 | 68.5 | 12.7 (CRN) | 56 | 40 |
| xc | not drawn | 97.8 | 25.4 (CRP, CRN) | 72 | |
| vcmfb | 102.2 | 108.1 | 14 | 94 | |

Most of what remains lies in the array itself. Every array row carries its top-plate nets on m4 lines that run the full row width, about 95 um, across the corridor, and each line puts about 0.076 fF/um on the substrate and couples to the plates and bottom-plate tracks of its own row. The summing nodes have four such lines each, the gain-trim bridge nodes six, and the m3 trunk of gbp now runs the full height of the array down to the main channel, where the first layout had the p-side bridge reset switches above the array. Two trials on this layout moved little. Columns 4.8 um apart instead of 5.6 um lowered sump by 2.6 fF. Adding a 5.6 um row pitch with the lines 2.2 um off the unit centre lowered it by 4.1 fF more, but that layout failed capm.11 and grew to 90,978 um2, so both trials were dropped.

To reach the targets, the array must be drawn again so that units connect to their neighbours without full-width lines. Units of one net can abut with their top plates joined by short m4 straps. Cs and Cf can each take whole rows in a common-centroid row order, which halves the line length per net. The bridge-node switches can move back next to their trim blocks, above the array for the p side. With these loads the loop bench still meets every stability row at ff_hot and ss_cold on the extracted cell, and the tightest figure is pm_hold_deg at 63.0 degrees at ff_hot against 69.5 degrees on the schematic.
