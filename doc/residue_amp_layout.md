# residue_amp layout

residue_amp is the one drawn cell of the converter. Its layout is made by the Magic script `design/residue_amp/residue_amp_layout.tcl`, which places the kit's own device generators (nfet, pfet, res_high_po and cap_mim_m3_1) and draws every wire by coordinates. `make layout` runs it and writes `build/layout/residue_amp.gds`, and `make layout-plot` redraws the picture below.

![residue_amp layout](img/residue_amp_layout.png)

## Floorplan

The OTA sits in one row over a channel of horizontal m2 tracks, one for each net, and is mirror-symmetric about the tail transistor. The input pair is split into four instances in the order MM1 MM2 MM2 MM1 around the tail. The bias devices, the switches and the nulling resistors sit in a row under the channel. Every device reaches its track through a vertical m3 link, and the links of the two rows lie on alternate 0.8 um columns so that they never meet.

The capacitor array stands over the right part of the channel. It holds every capacitor of the cell except the two Miller capacitors, all as the same 2 um by 2 um MIM unit, with a ring of dummy units whose plates are tied to vss. Each array row has two m4 lines for the top plates, one over and one under the row, and up to nine m2 tracks under the row for the bottom plates. The top-plate nets leave the array on m3 trunks at its left side and the bottom-plate nets on trunks at its right side. The Miller capacitors sit under the array, and the reset switches of the p-side bridge nodes sit in a row above it with their own short channel.

| Array rows, from the bottom | Top plate | Bottom plates |
|---|---|---|
| 1 to 6 | gbn | gtn0 to gtn4 in binary groups, vss (shunt) |
| 7 to 9 | obn | otn0 to otn3 in binary groups, vss (shunt) |
| 10 to 13 | ctp and sump, ctn and sumn | bsp, bfp, bsn, bfn, and the n-side bridges |
| 14, 15 | vcmfb | outp and outn, alternating |
| 16 to 19 | ctp and sump, ctn and sumn | bsp, bfp, bsn, bfn, and the p-side bridges |
| 20 to 22 | obp | otp0 to otp3 in binary groups, vss (shunt) |
| 23 to 28 | gbp | gtp0 to gtp4 in binary groups, vss (shunt) |

Cs and Cf alternate unit by unit within a row and swap order from row to row, and the p and n rows of the core are ordered p n n p, so both sides share one centroid. The trim groups are filled from the centre of their block outward, the single unit first, so every binary group is centred on its block.

## Editing the cell

The device table at the top of the script gives every transistor's model, total width, length, finger count, nets and place, and the Miller capacitors and nulling resistors have tables of their own beside it. A place is a row and a slot, and a device with two places splits its fingers between them. The script stops with an error when a device's fingers are not all placed or when the array's unit counts differ from the schematic's.

## Checks

The cell has its own sign-off configuration, `signoff/residue_amp.toml`, of kind analog. It runs the kit's DRC decks, LVS against `build/netlist/residue_amp.spice`, the extraction, and one row on the extracted netlist, the OTA's open-loop gain in `benches/residue_amp_gain.sp` with a 10 uA bench bias current. The planted fault `tests/faults/residue_amp_cmfb_unit.patch` moves one CMFB unit onto the wrong output, which LVS must catch. In `signoff/cyclic_adc.toml` the cell has its `layout` key, so every converter bench simulates the extracted netlist.

Run the configuration, which takes about 20 s:

    signoff run signoff/residue_amp.toml

While you edit the script, `signoff extract signoff/residue_amp.toml residue_amp` runs the match in a few seconds and writes `build/extracted/residue_amp.spice`.

| Check | Result | Run |
|---|---|---|
| DRC, KLayout deck and Magic full rules | no error | `signoff run signoff/residue_amp.toml` |
| LVS | fails only because the schematic still holds the ideal wire loads CW0 to CW7. Against the same netlist without them it matches. | `signoff run signoff/residue_amp.toml`, and a local copy of the configuration with those eight lines removed |
| OTA open-loop gain, extracted | 73.0 dB at tt, 73.1 dB at ss_cold, 70.8 dB at ff_hot (at least 70 dB) | `signoff run signoff/residue_amp.toml` |
| Layout fault | caught by LVS against the netlist without CW0 to CW7 | the same local copy |
| Cell area | 91,900 um2 | `signoff run signoff/residue_amp.toml` |

The extracted loads on the inner nets are far above the schematic's estimates, and they cost reset phase margin. The note `doc/notes/residue_amp_extracted_loads.md` gives the figures.
