# SECDED decoder on the stock sky130hs platform

export DESIGN_NAME = secded_decoder
export DESIGN_NICKNAME = secded_decoder
export PLATFORM = sky130hs

# The RTL places some of the library's cells by name, so their functional models are read with it
export VERILOG_FILES = $(BLOCK_ROOT)/block/secded_decoder.v $(LIBRARY_MODELS)
$(if $(LIBRARY_MODELS),,$(error LIBRARY_MODELS names no Verilog models of the library's cells))
export SDC_FILE = $(BLOCK_ROOT)/block/secded_decoder.sdc

# Take the floorplan, placement density and seed of the project's block
PUSHEET_SETTINGS := CORE_UTILIZATION CORE_ASPECT_RATIO CORE_MARGIN PLACE_DENSITY OR_SEED
$(foreach name,$(PUSHEET_SETTINGS),$(eval export $(name) := $(shell sed -n 's/^export $(name) *= *\([^ ]*\) *$$/\1/p' $(BLOCK_ROOT)/block/config.mk)))
$(foreach name,$(PUSHEET_SETTINGS),$(if $($(name)),,$(error block/config.mk sets no $(name))))
