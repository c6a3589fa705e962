# Command bench given only one cell

The first runs of trim_gain and trim_sweep stopped with "unknown subckt xcore.xbias", because a command bench whose `cell` names only residue_amp receives only that cell's netlist in $SIGNOFF_NETLIST.

Both entries now list all five leaf cells.
