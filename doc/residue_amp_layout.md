# residue_amp layout

residue_amp is the one drawn cell of the converter. Its layout is made by the Magic script `design/residue_amp/residue_amp_layout.tcl`, which places the kit's own device generators (nfet, pfet, res_high_po and cap_mim_m3_1) and draws every wire by coordinates. `make layout` runs it and writes `build/layout/residue_amp.gds`, and `make layout-plot` redraws the picture below.

![residue_amp layout](img/residue_amp_layout.png)

## Floorplan

The cell is built as a stack of rows around three channels of horizontal m2 tracks, one track for each net. From the top down you find the top row, the top channel, the capacitor array, the switch row, the main channel, the OTA row, the second channel and the far row. Each device reaches its track through a vertical m3 link. The switch row links down into the main channel and the OTA row links up into it, on alternate 0.8 um columns so that the links of the two rows never meet. The far row links up into the second channel, and the top row links down into the top channel.

| Row | Devices | Channel |
|---|---|---|
| Top row | reset switches of the bridge nodes gbn, obn, gbp and obp | top |
| Capacitor array | every unit capacitor of Cs, Cf, the CMFB and the trim arrays | main, through the corridor trunks |
| Switch row | S1, S2, the Cs top-plate and hold switches with their dummies, and the output tie switches | main |
| OTA row | bias devices, the OTA, the CMFB clamp | main |
| Far row | Miller capacitors CCP and CCN, reset compensation CXP, CXN and their switches MXP, MXAP, MXN, MXAN, the first-stage load network RCP, RCN, CRP, CRN, the switch MEQ that joins fp and fn in RST-a, the nulling resistors RZP and RZN | second |

The array, the switch row and the OTA row are mirror-symmetric about one vertical axis, the axis of the corridor. The script lays the p half of the switch row and of the OTA row and draws the n half as its mirror image, with the link columns and straps of every device in reverse order, so that each link faces the same neighbours on both sides. It stops with an error when a p-side switch does not mirror its n-side twin. The tail transistor MT sits 0.8 um right of the axis, with its two vss links symmetric about it, and the input pair is split into four instances in the order MM1 MM2 MM2 MM1 with their common centroid on the axis. Gaps of 4.8 um between MM2 and MM1 keep each MM1 gate link to the sump track away from the S1 gate links of the switch row. Beside them, rstb coupled 2.8 fF more to sump than to sumn and gave 8 mV of output offset (`doc/notes/residue_amp_clock_offset.md`). `gaps` in the script sets them.

In the main channel, the tracks of sumn, ctn, ctp and sump form one stack between the vss track and a vss cover track, and every link or trunk to one of them runs across the whole stack. These tracks, the outn and outp tracks and every clock track span their connections and their mirror images. A vss shield track separates the clock tracks from the output tracks, and the vss links of the OTA row and the switch row run on past their track to screen the input pair's gate links from the clock links. Every clock then couples alike, within 0.002 fF, to sump and sumn and to ctp and ctn, and ctop, ctop_b, chold and chold_b alike to both outputs (`doc/notes/residue_amp_clock_balance.md`). The top-plate trunks of the array run down a corridor on the same axis, so the summing-node trunks land in the main channel right over the input pair's gates, and the switches that touch the summing nodes sit on either side of the corridor. The n side lies left of the axis and the p side right of it.

The far row is mirror-symmetric about the same axis, apart from the single switch MEQ between fp and fn. The two 800 um resistors RCP and RCN stand in its middle, on either side of MEQ, each drawn as 32 segments of 25 um that the script joins in series at alternate ends. LVS merges the series segments back into one resistor. Nine risers carry the nets that both channels need (ota_outp, ota_outn, fp, fn, xc, rsta, rstb, vss) through gaps in the OTA row.

## Capacitor array

The array holds every capacitor of the cell except the six large MIM capacitors of the far row, all as the same 2 um by 2 um MIM unit, with a ring of dummy units whose plates are tied to vss. Each array row has two m4 lines for the top plates, one over and one under the row, and up to nine m2 tracks for the bottom plates, centred on the row to keep them clear of the m4 lines. The top-plate lines run across the row to their trunks in the central corridor, and the bottom-plate tracks run to the port trunks at the right side of the array, whose pins lie along its top edge. The corridor also carries the outp, outn and vss trunks, and the vdd, vcm, rsta and rsta_b trunks that feed the top channel. The four bridge-node trunks run up the corridor to the top channel, where the reset switches of both sides stand, so that no bridge-node track lies under the summing-node links of one side. In a trim row the vss track lies nearest the row's top line, so that it shields the bit tracks from their bridge node. In the two core rows that hold the bridges, the gain bridge's track lies at the edge of the row's stack beside the vss track, away from the Cs and Cf tracks.

The corridor keeps any output, bridge-node or clock trunk away from the summing-node trunks, because such a coupling adds to Cf or Cs and moves the residue gain. Grounded shield trunks flank each summing-node pair, from the main channel's cover track to the top of the array. The output trunks cross sides, outp beside the n-side pair and outn beside the p-side pair, and the shields between them stop `cross_length` (54 um) short of the output trunks' tops. Over that length each output couples to the other side's Cs top plate. This cancels the coupling that the switch row, mostly the S1 switch's own wiring, adds between each output and its summing node. In the main channel the vss track separates the output tracks from the summing-node tracks. The note `doc/notes/residue_amp_gain_coupling.md` gives the couplings before and after.

| Corridor, left to right | Role |
|---|---|
| gbn, obn | n-side bridge nodes, up to the top channel |
| shield, sumn, ctn | n-side summing-node pair with its outer shield |
| shortened shield, outp | outp, coupled to ctn above the shield's end |
| vdd, vcmfb, rsta, rsta_b, vss, vcm | supplies, clamp node and clocks, the clocks in the middle |
| outn, shortened shield | outn, coupled to ctp above the shield's end |
| ctp, sump, shield | p-side summing-node pair with its outer shield |
| obp, gbp | p-side bridge nodes, up to the top channel |

| Array rows, from the bottom | Top plate | Bottom plates |
|---|---|---|
| 1 to 6 | gbn | gtn0 to gtn4 in binary groups right of the corridor, vss (shunt) |
| 7 to 9 | obn | otn0 to otn3 in binary groups, vss (shunt) |
| 10 | sump | bfp |
| 11 | sumn | bfn, and the n-side bridges, the gain bridge at the left end |
| 12 | vcmfb | outp and outn, alternating |
| 13 | ctp | bsp |
| 14, 15 | ctn | bsn |
| 16 | ctp | bsp |
| 17 | vcmfb | outp and outn, alternating |
| 18 | sumn | bfn |
| 19 | sump | bfp, and the p-side bridges, the gain bridge at the right end |
| 20 to 22 | obp | otp0 to otp3 in binary groups, vss (shunt) |
| 23 to 28 | gbp | gtp0 to gtp4 in binary groups right of the corridor, vss (shunt) |

Cs and Cf lie in rows of their own, and both top lines of a core row carry the row's one top net, so that no summing-node line passes a Cs bottom plate and no Cs top-plate line passes a Cf bottom plate. The CMFB rows stand between the Cf rows and the Cs rows, and a grounded m4 line, tied to the corridor's outer shields, runs between every core row and its neighbours. Each kind of unit on each side fills two rows placed symmetrically about the middle of the array, so Cs and Cf of both sides share one centroid. The bottom-plate tab of a core unit stops at its own track, clear of the row's top lines. Each Cs bottom plate couples 0.11 fF to either summing node in the extraction, against 7.7 fF to its own summing node when Cs and Cf shared their rows, which moved Cf by up to 36 mV at every amplify-to-hold edge (`doc/notes/hold_charge_bottom_plate_coupling.md`). The wiring from each bottom plate to its summing node and Cs top-plate net is 28.0 fF for Cs and 28.6 fF for Cf on the p side, and 28.2 fF and 28.5 fF on the n side.

The gain-trim bits lie in columns 10 to 16 of their block, right of the corridor on the side of the port trunks. They are filled from the centre of those columns outward, the single unit first, so every binary group has the same centroid. No bit track crosses the corridor, and no bit unit stands beside a bridge-node trunk, because either adds about 1% of a unit to one track and made the single-unit bit heavy (`doc/notes/gain_trim_bit_wiring.md`). The shunt fills outward from the same centre, so the dummies lie at the far left of the block and every bit unit has gain units on all sides. Only the gain row nearest the core takes its top line across the corridor to the bridge-node trunk. The other rows' lines on the far side of the corridor join a bar over the straps of the shunt column beside the corridor, which keeps the bridge node's own wiring low. The offset-trim groups are still filled from the centre of their block outward, on both sides of the corridor.

## Editing the cell

The device table at the top of the script gives every transistor's model, total width, length, finger count, nets and place. The MIM capacitors and the resistors have tables of their own beside it, and the risers have a list of their places. A place is a row and a slot, and a device with two places splits its fingers between them. To resize a device, you edit its line in the table and run `make layout`. After a change to the switch row or the OTA row, keep the two halves mirror images, and after any change to them, the corridor or the main channel, check with `signoff extract` that every clock still couples alike to sump and sumn, to ctp and ctn and to outp and outn. Then you rerun the extracted trim sweep and set `cross_length` again, because it is trimmed to cancel the switch row's coupling. Each 4 um moves about 0.09 fF and 0.0003 of gain. `gain_bit_columns` sets the columns of the gain-trim bits. `gain_bridge_inset` sets how far each gain bridge stands in from the outer end of its Cf row. Its track to the corridor trunk lightens the bridged gain unit, so the inset sets the trim step, and it is 7, beside the corridor, where the step is largest. After a change to the gain rows or to the bridge rows, you rerun the extracted trim sweep at every corner and check that its steps fall smoothly from code 0 to code 31. The script stops with an error when a device's fingers are not all placed, when two devices share a place, when the array's unit counts differ from the schematic's, or when a gain block's bar column holds a unit other than a shunt unit.

## Checks

The cell has its own sign-off configuration, `signoff/residue_amp.toml`, of kind analog. It runs the kit's DRC decks, LVS against `build/netlist/residue_amp.spice`, the extraction, and one row on the extracted netlist, the OTA's open-loop gain in `benches/residue_amp_gain.sp` with a 10 uA bench bias current. The planted fault `tests/faults/residue_amp_cmfb_unit.patch` moves one CMFB unit onto the wrong output, which LVS must catch. The converter's configuration, `signoff/cyclic_adc.toml`, still simulates the cell's schematic. The extracted cell now meets the offset aim and the trim step aim, and its hold_charge steps are smaller than the schematic's, but the move to the extracted cell is listed in `signoff/pending` (doc/notes/residue_amp_clock_balance.md).

Run the configuration, which takes about 30 s:

    signoff run signoff/residue_amp.toml

While you edit the script, `signoff extract signoff/residue_amp.toml residue_amp` runs the match in a few seconds and writes `build/extracted/residue_amp.spice`. `make layout-loads` runs the same extraction and prints the total wiring capacitance of each inner net with its largest partners.

| Check | Result | Run |
|---|---|---|
| DRC, KLayout deck and Magic full rules | no error | `signoff run signoff/residue_amp.toml` |
| LVS | match | `signoff run signoff/residue_amp.toml` |
| OTA open-loop gain, extracted | 80.9 dB at tt, 81.5 dB at ss_cold, 77.4 dB at ff_hot (at least 70 dB) | `signoff run signoff/residue_amp.toml` in run CI of 1a090e6 |
| Layout fault | caught by LVS | `signoff run signoff/residue_amp.toml` |
| Cell area | 82,406 um2 (bounding box) | `signoff run signoff/residue_amp.toml` in run CI of 1a090e6 |
| Clock balance, extracted | every clock within 0.002 fF alike to sump and sumn and to ctp and ctn, and ctop, ctop_b, chold, chold_b alike to outp and outn | `signoff extract signoff/residue_amp.toml residue_amp` |
| Offset over 30 samples, extracted | 0.280 mV sigma on the first residue (row at most 0.5 mV), output common mode up to 22.6 mV from vcm (row 25 mV) | the README's run CI of 1a090e6, in which every converter row simulates the extracted cell |
| Hold charge, extracted | 0.013 mV at tt, 0.038 mV at ss_cold, 0.129 mV at ss_hot and 0.023 mV at ff_hot (row at most 0.05 mV, pending), every code right | run CI of 1a090e6 |
| Settling, extracted | 0.0464% at ss_hot, 0.0210% at ss_cold (row at most 0.05%), with the bias of doc/notes/extracted_settling_bias.md | run CI of 1a090e6 |
| Trim sweep, extracted | largest step 0.03905% at tt, 0.03916% at ss_cold, 0.03916% at ss_hot, 0.03889% at ff_hot (aim at most 0.0395%, row 0.04%); range 0.6033%, 0.6050%, 0.6050% and 0.6011% (row at least 0.6%, aim 0.606%); gain 2 between codes 14 and 15 at every corner | run CI of 1a090e6 |
| Stability, extracted | phase margins at least 76.8 deg in amplify, 66.3 deg in hold and 74.8 deg in reset, 114.4 deg for the common mode (rows at least 60 and 45 deg) | run CI of 1a090e6 |

The schematic gives a largest step of 0.03969% and a range of 0.6128% at tt. The note `doc/notes/residue_amp_clock_balance.md` gives the layouts before the final one and their figures, and `doc/notes/gain_trim_bit_wiring.md` the steps code by code before the gain bits moved right of the corridor.

The extracted cell's range misses the project's aim of 0.606% at every corner and its largest step the aim of 0.0395% at ff_hot, while both meet their rows.

Before the rows were mirrored and the bias raised, the loop bench on the extracted cell gave these figures.

| Figure | ff_hot, extracted | ff_hot, schematic | ss_cold, extracted | Limit |
|---|---|---|---|---|
| pm_amp_deg | 75.2 | 78.6 | 83.4 | at least 60 |
| pm_hold_deg | 64.7 | 69.5 | 72.9 | at least 60 |
| pm_reset_deg | 75.0 | 81.7 | 79.7 | at least 60 |
| pm_cm_deg | 117.8 | 117.5 | 131.8 | at least 45 |
| cm_reset_margin_db | 21.9 | 16.7 | 20.7 | at least 6 |
| beta_amp | 0.266 | 0.308 | 0.308 | |

The extracted columns come from `signoff sim signoff/cyclic_adc.toml loop --corner CORNER` with residue_amp's `layout` key, on the layout with the gain bits right of the corridor, and the schematic column from an earlier run of the same command with `--schematic`. The shields add grounded capacitance to the summing nodes, which lowers beta_amp at ff_hot from 0.275 to 0.266. The schematic run at ss_cold gives no figure. Its operating point fails, ngspice falls back to a transient operating point, and the amplify loop read from it shows -17 dB with positive feedback at 10 kHz, so the post script finds no unity crossing.

The wiring loads on the inner nets are lower than in the first layout but still above the targets, and the note `doc/notes/residue_amp_extracted_loads.md` gives the figures.
