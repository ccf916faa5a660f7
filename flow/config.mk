# jorna_sar through the stock OpenROAD flow on ihp-sg13g2: run by flow/run.py, which gives the run folder.
export DESIGN_NAME = jorna_sar
export PLATFORM    = ihp-sg13g2

# this file's folder, so that the flow finds the sources from any working directory
JORNA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(JORNA_FLOW)/../rtl/jorna_sar.sv
export SDC_FILE      = $(JORNA_FLOW)/jorna_sar.sdc
# SystemVerilog through the slang front end, built into this Yosys (scripts/synth_preamble.tcl)
export SYNTH_HDL_FRONTEND = slang

# Repair and report at both corners, not the typical one alone.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold repaired to 100 ps above zero (on a small block the flow and a one-corner timer agreed to 25 ps)
export HOLD_SLACK_MARGIN = 0.1

# About 100 cells (14 flops), 1,700 um2. The power ring needs a core of 100 um or more with 20 um around
# it: corners on the site grid (0.48 um) and the row grid (3.78 um), so that nothing snaps inward.
export DIE_AREA      = 0 0 145 145
export CORE_AREA     = 20.16 22.68 124.80 124.74
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 binds the clock tree too: leaves of 8 sinks, and a buffer each 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid (sites of 0.48 um, rows of 9 x 0.42 um). flow/run.py writes
# two scripts into the run folder and passes them: MAKE_TRACKS, pitches of 0.48 um in x and 0.42 um in y
# on Metal1 to Metal5, and FASTROUTE_TCL, a layer adjustment of 0.3 (routing in a third of the time).

# Fill cells only: the decap cells break rule M1.b. Metal fill to the density rules before extraction.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

# The detailed router's seed, the flow's only one
export OR_SEED = 42
