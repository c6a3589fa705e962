# Residue gain moved by coupling in the residue_amp layout

On the extracted residue_amp the AC trim sweep at tt gave a gain of 1.9802 at the middle trim code against 1.9998 on the schematic, a largest gain step of 0.04322% against 0.03925%, and a trim range of 0.5886% against 0.6063%. The output trunks ran down the corridor beside the summing-node trunks, outp at 1.2 um from sump and outn at 1.2 um from ctn. In amplify the output carries Cf's bottom plate, so each such coupling adds to Cf, and the outputs coupled about 6 fF more to their own summing node and Cs top plate than the Cs bottom plates did. With the output trunks shielded, about 1 fF of excess remained in the switch row and the main channel. A split extraction, with the corridor trunks cut from their main-channel tracks, placed it in the switch row and the main channel. There the S1 switch is the one device whose source and drain wiring joins an output to its summing node, and the kit's device model does not include that wiring. The step grew because the bit tracks of the trim rows were stacked in order of first use, so the tracks of the central, low-order bits lay nearest the bridge node's top line. A 4-unit bit then carried 1.23 fF per unit to its bridge node against 1.02 fF for the 16-unit bit. The n-side gain bridge node gbn also coupled 3.7 fF to sumn, against 1.15 fF for gbp to sump, partly through the main-channel tracks beside it, and that coupling widens the n-side bridge.

The corridor now has grounded shield trunks on both sides of each summing-node pair, and the output trunks cross sides, so that outp runs beside ctn and outn beside ctp. The shields between them stop 46 um short of the output trunks' tops. That unshielded length couples each output to the other side's Cs top plate, which cancels the coupling from the switch row. In the main channel the vss track lies between the output tracks and the summing-node tracks, and the vcm track between the summing-node tracks and the bridge-node tracks. In each trim row the vss track lies nearest the row's top line and shields the bit tracks from it. Both sides stay mirror-symmetric. The Cs and Cf bottom plates still couple within 0.1 fF of each other to their summing node and Cs top plate. The cross-coupled length is a trimmed value. If you change the switch row, the corridor or the main channel, rerun the extracted trim sweep and set `cross_length` again. About 0.09 fF and 0.0003 of gain come from each 4 um.

| Coupling (fF), extracted | Before | After |
|---|---|---|
| outp to sump and ctp (adds to Cf) | 7.22 | 2.23 |
| outn to sumn and ctn (adds to Cf) | 6.50 | 1.98 |
| outn to sump and ctp (subtracts from Cf) | 1.13 | 2.14 |
| outp to sumn and ctn (subtracts from Cf) | 0.74 | 1.71 |
| bfp and bsp to sump and ctp | 31.77 and 31.79 | 31.80 and 31.85 |
| bfn and bsn to sumn and ctn | 32.10 and 32.16 | 32.08 and 32.20 |
| Net Cf excess over Cs, p side | 6.05 | 0.02 |
| Net Cf excess over Cs, n side | 5.46 | -0.10 |
| gbn to sumn and ctn | 3.70 | 2.77 |
| gbp to sump and ctp | 1.15 | 1.15 |
| gtp2 to gbp (4 units) | 4.88 | 4.24 |
| gtp4 to gbp (16 units) | 16.27 | 16.66 |
| obn to sumn and ctn | 5.95 | 2.67 |
| Total on sump and on sumn | 131.7 and 123.7 | 139.9 and 129.1 |

The net excess is the coupling from nets that move with the own output (Cf's bottom plate and the output) less that from the other output, minus the same for Cs's bottom plates. The totals grew by 5 to 8 fF, because the shields add grounded capacitance to the summing nodes.

| Trim sweep at tt | Schematic | Extracted before | Extracted after | Limit |
|---|---|---|---|---|
| gain_mid | 1.9998 | 1.9802 | 1.9998 | 1.9988 to 2.0008 (this task) |
| gain_step_max_pct | 0.03925 | 0.04322 | 0.03956 | at most 0.04 (0.0397 for this task) |
| gain_range_pct | 0.6063 | 0.5886 | 0.6043 | at least 0.6 |

The couplings come from `signoff extract signoff/residue_amp.toml residue_amp`, summed from the C lines of `build/extracted/residue_amp.spice`. The sweep figures come from `signoff sim signoff/cyclic_adc.toml trim_sweep --corner tt --samples 0`. The extracted columns use the extracted residue_amp, and the schematic column is the figure given with `--schematic`, which was not rerun here. The same sweep on the extracted cell at ss_cold gives 1.9998, 0.03952% and 0.6049%. At ff_hot it gives 1.9407, 0.03838% and 0.5113%, against 1.9997, 0.03924% and 0.6061% with `--schematic`, and the layout before this change gives 1.9221, 0.04315% and 0.5082% there. At ff_hot on either extracted layout the gain read at 10 kHz and 40 kHz differs from the 20 kHz figure by about +0.02 and -0.08 (+0.025 and -0.084 at code 0 on this layout), where tt differs by about 1e-5, so the AC reading is not flat at that corner. The operating point is the cause. A copy of the bench's ff_hot deck, cut to its first case with the node voltages printed after its `op`, puts outp and outn at 0.441 V and sump and sumn at 0.215 V on this extracted cell, against 0.834 V and 0.657 V on the schematic. The bench holds the summing nodes through 10 GOhm paths, and at 85 C the extracted cell's leakage moves them that far. This is a matter of the bench's DC paths rather than of a coupling, and it is not resolved here. The offset bridge node obn still couples 5.9 fF to sump and ctp against 2.8 fF from obp, through its array track across the corridor. That coupling does not move the gain, but it may move the offset step.
