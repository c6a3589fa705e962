# Run time of the sequencer flow

The flow bench runs the stock OpenROAD flow on one thread. Its first run took 350 CPU seconds, of which 69 went to pin access before global routing and 78 to the same pin access again at the start of detailed routing. The routed sequencer has only 66 unique cell instances, but pin access on sky130hd takes about a second for each on one thread.

`flow/config.mk` now passes `-no_pin_access` to the detailed router, which then uses the access points that global routing stored. The second run gave the same 6_final.v, 6_final.def and SPEF (apart from the SPEF's date line), the same violation counts after each routing iteration, and took 269 CPU seconds.

| Run | Flow CPU seconds, user plus system | Detailed route CPU seconds |
|---|---|---|
| `signoff sim signoff/cyclic_adc.toml flow --corner tt`, stock routing arguments | 350 | 166 |
| The same, detailed routing without its own pin access | 269 | 84 |

Global routing's repair can resize or add cells after its pin access. In these runs repair_design and repair_timing changed nothing there. If a later run does change cells there, the detailed router has no access points for them, and the run should end with routing violations or an error, which fail the row logic_routed. Remove `-no_pin_access` from DETAILED_ROUTE_ARGS in that case. This case was not tried.
