# Cyclic ADC build and checks

CELLS := residue_amp sampler comparator bias clockgen
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3

.PHONY: all netlist layout layout-plot layout-loads rtl sim test pytest signoff clean model-records tester-record

all: netlist layout rtl

netlist: $(NETLISTS)

# Netlist one leaf cell with the cells drawn in its folder
# xschem exits 1 without a netlist where HOME has no .xschem folder, so make it first.
# xschem finds a cell's own symbols only through the library path. On a symbol it cannot
# find it exits with an error but leaves a netlist, so remove that netlist.
.SECONDEXPANSION:
build/netlist/%.spice: design/$$*/$$*.sch $$(wildcard design/$$*/*.sch design/$$*/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/design/$*' -o $(@D) $< >$(@D)/$*.log 2>&1 \
	  || { cat $(@D)/$*.log; grep -s 'IS MISSING' $@; rm -f $@; echo "xschem failed on $*"; exit 1; }
	@test -s $@ || { cat $(@D)/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

# Draw residue_amp in Magic from its layout script
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/residue_amp.gds

build/layout/residue_amp.gds: design/residue_amp/residue_amp_layout.tcl
	@mkdir -p $(@D)
	@rm -f $@
	@echo "layout residue_amp"
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< >$(@D)/residue_amp.log 2>&1 </dev/null
	@test -s $@ || { tail -20 $(@D)/residue_amp.log; echo "magic wrote no layout for residue_amp"; exit 1; }

# Plot the residue_amp layout for the documentation (KLayout's Python module)
PYTHON_EXE ?= python3

layout-plot: build/layout/residue_amp.gds
	$(PYTHON_EXE) design/residue_amp/residue_amp_plot.py $< doc/img/residue_amp_layout.png

# Wiring loads per net of the extracted residue_amp
layout-loads: build/layout/residue_amp.gds
	signoff extract signoff/residue_amp.toml residue_amp
	$(PYTHON) design/residue_amp/residue_amp_loads.py build/extracted/residue_amp.spice

include mk/rtl.mk
include mk/model.mk
include mk/flow.mk

# Main job: the converter at typical, codes against the ideal ones
sim: all
	signoff sim signoff/cyclic_adc.toml adc_dc --corner tt
	@cat build/signoff/cyclic_adc.sim.adc_dc/spec/adc_dc/tt/command.log

# Codes of the tester procedure at typical, which trim_gain replays at the other corners,
# and of the procedure on the two unbalanced pairs, which trim replays.
# Run it after any change to the cells or to the procedure's deck, and commit the records.
# The unbalanced chains run one after another, so it takes more than an hour.
RECORD_DIR := benches/records
TESTER_RUN := build/tester_record/spec

tester-record: all
	rm -rf build/tester_record
	TESTER_RECORD=run signoff sim signoff/cyclic_adc.toml trim_gain trim --corner tt --out build/tester_record
	cp $(TESTER_RUN)/trim_gain/tt/tester_record.txt $(RECORD_DIR)/tester_typical.txt
	cp $(TESTER_RUN)/trim/tt/cs/tester_record.txt $(RECORD_DIR)/tester_unbalanced_cs.txt
	cp $(TESTER_RUN)/trim/tt/cf/tester_record.txt $(RECORD_DIR)/tester_unbalanced_cf.txt
	@echo "wrote the tester records in $(RECORD_DIR)"

# Unit tests of the measurement code, the procedure and the RTL
pytest: all
	$(PYTHON) -m pytest -q tests

# Sign-off of every configuration
signoff: all
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build
