ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD   := $(ROOT)/build/rtl
RTL     := $(ROOT)/rtl
SOURCES := $(RTL)/jorna_sar_cosim.sv $(RTL)/jorna_sar.sv

IVERILOG ?= iverilog
YOSYS    ?= yosys

# ngspice d_cosim model, loaded by circuit/jorna_sar.spice
.PHONY: all synth clean
all: $(BUILD)/jorna_sar_cosim.vvp

$(BUILD)/jorna_sar_cosim.vvp: $(SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s jorna_sar_cosim -o $@ $(SOURCES)

# gate count check
synth: | $(BUILD)
	$(YOSYS) -q -l $(BUILD)/synth.log -p "read_slang $(RTL)/jorna_sar.sv; synth -top jorna_sar; stat"

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
