# SECDED decoder on the pusheet platform

export DESIGN_NAME = secded_decoder
export DESIGN_NICKNAME = secded_decoder
export PLATFORM = pusheet
export PLATFORM_DIR = $(BLOCK_ROOT)/build/platform/pusheet

export VERILOG_FILES = $(BLOCK_ROOT)/block/secded_decoder.v
export SDC_FILE = $(BLOCK_ROOT)/block/secded_decoder.sdc

# Leave room for taps and routing on a small die
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Keep the run repeatable
export OR_SEED = 1

# Repair setup to a slack of BLOCK_MARGIN's share of the SDC's period, the margin that make block holds the block to
export SETUP_SLACK_MARGIN = $(shell awk -v share=$(BLOCK_MARGIN) '$$1 == "set" && $$2 == "clk_period" { print $$3 * share }' $(SDC_FILE))

# Take the netlist of block/synth.tcl, because ORFS's own mapping needs AND and OR gates
export SYNTH_NETLIST_FILES = $(BLOCK_ROOT)/build/block/secded_decoder_synth.v
