# Sequencer through the OpenROAD flow

FLOW_RESULTS := build/flow/orfs/results/sky130hd/sequencer/base
CELLS_NETLIST := design/sequencer/sequencer_cells.sp

.PHONY: flow cells-netlist

# Run the flow bench into build/flow
flow:
	SIGNOFF_DIR=build/flow $(PYTHON) benches/flow.py

$(FLOW_RESULTS)/6_final.v:
	$(MAKE) flow

# Regenerate the sequencer's cell netlist from the flow run
cells-netlist: $(FLOW_RESULTS)/6_final.v
	$(PYTHON) flow/cells_netlist.py $(FLOW_RESULTS) $(CELLS_NETLIST)
