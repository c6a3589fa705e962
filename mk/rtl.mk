# Sequencer RTL for co-simulation

RTL_SOURCES := rtl/sequencer.sv

.PHONY: rtl
rtl: build/rtl/sequencer

# Compile the d_cosim image, whose top is the one-vector wrapper
build/rtl/sequencer: $(RTL_SOURCES)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $(RTL_SOURCES)
