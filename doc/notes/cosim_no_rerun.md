# Co-simulation cannot run twice in one deck

The first settling deck ran three transients in one deck with alterparam and reset between them. The Icarus image refuses a second run ("This VVP simulation has already run and can not be reused"), so the second and third runs had no sequencer.

The settling deck now runs one transient of three frames with the same input: one at speed, one with A1 held 500 ns longer and one with H1 held 500 ns longer.
