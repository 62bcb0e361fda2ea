# Sequencer build

RTL_SOURCES := rtl/coeta_sequencer.sv rtl/coeta_sequencer_cosim.sv
RTL_BUILD := build/rtl

.PHONY: rtl rtl-test
rtl: $(RTL_BUILD)/coeta_sequencer.vvp

# d_cosim view, top is the one-vector wrapper
$(RTL_BUILD)/coeta_sequencer.vvp: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -s coeta_sequencer_cosim -o $@ $(RTL_SOURCES)

# Icarus reset and self-checking benches
rtl-test: $(RTL_SOURCES)
	bash tests/rtl/run_reset.sh
	bash tests/rtl/run_sequencer.sh
