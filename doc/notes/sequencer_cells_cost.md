# Cost of the routed sequencer in ngspice

The power bench simulates the analog core with the sequencer in Icarus through d_cosim, so the logic draws nothing from the supply there and the bench adds a budget of 30 uA. Design review R12 asks for the routed sequencer's standard cells in its place. `flow/cells_netlist.py` (`make cells-netlist`) turns the flow's 6_final.v, 6_final.spef and 6_final.def into `design/sequencer/sequencer_cells.sp`, a subcircuit of 539 cells of sky130_fd_sc_hd with 5362 kit transistors, each net loaded by its extracted capacitance. Its pins follow `sequencer_cosim`, so it drops into `cyclic_adc` in place of the co-simulated sequencer.

## What it costs

Two probe decks were run once each, one after the other, on this 8-core machine while other simulations shared it. Both hold power.sp's circuit and sources with signoff's tt header, at reltol 1e-3 with KLU, for 5 us with a stop at each microsecond to read the analysis time. One uses `sequencer_cosim`, the other `sequencer_cells`. The decks lay in a scratch folder that is not kept. All figures are from the schematics of the analog cells.

| Figure | d_cosim | Routed cells |
|---|---|---|
| Analysis CPU seconds at 1, 2, 3, 4, 5 us | 34, 68, 123, 177, 231 | 142, 270, 446, 634, 791 |
| CPU seconds per simulated us, 2 to 5 us | 54 | 174 |
| CPU seconds to set up the netlist | about 2 | 978 |
| Process CPU seconds, user plus system | 231 | 1770 |
| Largest resident memory | 0.8 GB | 5.3 GB |

The set-up time grows with the square of the transistor count. Chains of kit inverters with the same header set up in 7.7, 31 and 111 CPU seconds for 500, 1000 and 2000 transistors, and took about 0.9 MB of memory per transistor. With the cells, the power bench of 9 us would cost about 41 CPU minutes against about 7.5 now, by the rates above. The whole of CI is to stay within 200 CPU minutes, so the power bench keeps the co-simulated sequencer and adds the 30 uA budget.

## Not checked

The probe saved only the supply current. Over 3 to 5 us it read 376 uA with d_cosim and 256 uA with the cells. The cells version should draw more, not 120 uA less, so the converter probably did not run the same conversions, and the cause is not known. No functional simulation of the cell netlist was completed. A one-off structural check found one driver on every net and every port connected. Whoever picks this up must first show the cells version giving the same codes as d_cosim.
