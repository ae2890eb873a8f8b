# ==============================================================================
# rtl.mk  Icarus image of the sequencer for d_cosim
# ==============================================================================
RTL_SOURCES := rtl/wake_sequencer.sv rtl/sequencer_cosim.sv
RTL_IMAGE   := build/rtl/sequencer.vvp

.PHONY: rtl
rtl: $(RTL_IMAGE)

$(RTL_IMAGE): $(RTL_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $(RTL_SOURCES)
