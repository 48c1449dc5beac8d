# pusheet build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
SIGNOFF ?= signoff
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

CELLS := inv_1 tgmux2_1 xor2_1 buf_2 conb_1 inv_4 xnor2_1 and2_1 or2_1 dfxtp_1 tap fill_1
KIT_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__xor2_1
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
BLOCK_CLOSING := ss_100C_1v60
BLOCK_MARGIN := 0.05
export BLOCK_MARGIN
SITE := pusheet_unit
TEMPLATE := template/pusheet.tcl template/draw.tcl
CHAR := char/characterise.tcl char/sequential.tcl char/kitref.tcl cells/cells.tcl cells/logic.tcl scripts/models.tcl

SCHEMATICS := $(CELLS:%=build/schematic/%.spice)
MAGS := $(CELLS:%=build/mag/%.mag)
GDS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef) build/lef/$(SITE).lef
MANIFESTS := $(CELLS:%=build/manifest/%.cuts)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBERTY := $(CORNERS:%=build/liberty/pusheet__%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
KIT_LIBERTY := $(shell sed -n 's|^lib = \["\(build/kitref/[^"]*\)"\]$$|\1|p' signoff/kitref.toml)
BLOCK_RESULTS := build/block/results/pusheet/secded_decoder/base
BLOCK_SOURCES := block/secded_decoder.sdc block/config.mk block/platform.tcl block/tapcell.tcl
BLOCK_SYNTH := build/block/secded_decoder_synth.v
HD_GDS := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
HD_LEFS := build/lef/sky130_fd_sc_hd.cells
HS_CELLS := sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__mux2_1 sky130_fd_sc_hs__xor2_1 sky130_fd_sc_hs__buf_2 sky130_fd_sc_hs__conb_1 \
    sky130_fd_sc_hs__inv_4 sky130_fd_sc_hs__xnor2_1 sky130_fd_sc_hs__and2_1 sky130_fd_sc_hs__or2_1 sky130_fd_sc_hs__dfxtp_1
HS_GDS := $(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds
HS_PLAIN := $(HS_CELLS:%=build/compare/magic/%.spice)
HS_SCHEMATICS := $(HS_CELLS:%=build/compare/schematic/%.spice)
HS_EXTRACTED := $(HS_CELLS:%=build/extracted/%.spice)

.PHONY: all views schematic mag gds lef hdlef manifest extract liberty verilog kitref bias compare compare-cells compare-block block reports test tests signoff signoff-kitref clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: views liberty verilog block reports

views: schematic mag gds lef manifest

schematic: $(SCHEMATICS)
mag: $(MAGS)
gds: $(GDS)
lef: $(LEFS)

# Netlist each schematic with xschem
build/schematic/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym scripts/netlist.sh
	scripts/netlist.sh $*

# Draw each cell from its layout script
# Magic exits 0 after a script error, so the log must show the script's last line.
build/mag/%.mag: cells/$$*/layout.tcl cells/tgate.tcl $(TEMPLATE) scripts/mag_draw.tcl
	@mkdir -p build/mag
	CELL=$* $(MAGIC) scripts/mag_draw.tcl < /dev/null > build/mag_draw_$*.log 2>&1 || { cat build/mag_draw_$*.log; exit 1; }
	@grep -q "^mag_draw: wrote" build/mag_draw_$*.log || { cat build/mag_draw_$*.log; exit 1; }

# Write GDS and LEF from the .mag
build/gds/%.gds build/lef/%.lef: build/mag/%.mag scripts/mag_views.tcl
	CELL=$* $(MAGIC) scripts/mag_views.tcl < /dev/null > build/mag_views_$*.log 2>&1 || { cat build/mag_views_$*.log; exit 1; }
	@grep -q "^mag_views: wrote build/lef" build/mag_views_$*.log || { cat build/mag_views_$*.log; exit 1; }

build/lef/$(SITE).lef: scripts/site_lef.tcl template/pusheet.tcl
	tclsh scripts/site_lef.tcl $@

# Write the LEF abstract of every sky130_fd_sc_hd cell from the PDK's GDS, for the QA kit
hdlef: $(HD_LEFS)
$(HD_LEFS): $(HD_GDS) scripts/hd_lef.tcl
	@mkdir -p build/lef
	@start=$$(date +%s); $(MAGIC) scripts/hd_lef.tcl < /dev/null > build/hd_lef.log 2>&1 || { cat build/hd_lef.log; exit 1; }; \
	grep "^hd_lef:" build/hd_lef.log; echo "make: hdlef took $$(( $$(date +%s) - start )) s"
	@grep -q "^hd_lef: wrote" build/hd_lef.log || { cat build/hd_lef.log; exit 1; }

# Count each cell's licon and mcon cuts with the QA kit
manifest: $(MANIFESTS)
$(MANIFESTS) &: $(GDS) bin/pusheet pusheet/gds.tcl pusheet/sheets.tcl libraries/pusheet.tcl
	bin/pusheet manifest libraries/pusheet.tcl

# Extract every cell with signoff, the netlists that the characteriser reads
extract: $(EXTRACTED)
$(EXTRACTED) &: $(GDS) $(SCHEMATICS) signoff/pusheet.toml
	$(SIGNOFF) extract signoff/pusheet.toml

# Characterise every corner, then write the Verilog models from the typical one
liberty: $(LIBERTY)
$(LIBERTY) &: $(EXTRACTED) $(CHAR) signoff/pusheet.limits.toml
	tclsh char/characterise.tcl

verilog: $(VERILOG)
$(VERILOG) &: build/liberty/pusheet__tt_025C_1v80.lib char/liberty2verilog.tcl
	tclsh char/liberty2verilog.tcl build/liberty/pusheet__tt_025C_1v80.lib build/verilog

# Characterise the PDK's own cells as the outside reference, at each corner of signoff/kitref.toml that has a lib
kitref: $(KIT_LIBERTY)
$(KIT_EXTRACTED) &: signoff/kitref.toml
	$(SIGNOFF) extract signoff/kitref.toml
$(KIT_LIBERTY) &: $(KIT_EXTRACTED) $(CHAR) signoff/kitref.toml
	tclsh char/characterise.tcl -library kitref $(KIT_LIBERTY:build/kitref/kitref__%.lib=-corner %)

# Simulate the PDK's inv_1 at each corner of signoff/kitref.toml in both of the PDK's model libraries, over their
# sections, temperatures, supplies and sa and sb, beside the PDK's tables
bias: build/extracted/sky130_fd_sc_hd__inv_1.spice
	for corner in $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' signoff/kitref.toml); do \
	    tclsh char/bias.tcl -corner $$corner || exit 1; \
	done

# Compare the library with sky130_fd_sc_hs, cell by cell and then on the routed block, a study that CI does not run
# The block half runs second because both halves write reports/compare_hs.txt.
compare: compare-cells
	@start=$$(date +%s); $(MAKE) --no-print-directory compare-block; status=$$?; \
	echo "make: compare-block took $$(( $$(date +%s) - start )) s"; exit $$status

# Put each row cell beside its sky130_fd_sc_hs counterpart on one bench
compare-cells: $(EXTRACTED) $(HS_EXTRACTED) char/compare.tcl benches/arcs.tcl $(CHAR)
	tclsh char/compare.tcl

# Route the block sized with the typical Liberty and the same RTL on the stock sky130hs platform, one flow at a time
compare-block: $(GDS) $(CELLS:%=lef/%.lef) liberty/pusheet__tt_025C_1v80.lib
	tclsh block/compare.tcl

# Write each hs schematic from a plain Magic extraction of the hs GDS, then extract the hs cells with signoff
$(HS_PLAIN) &: $(HS_GDS) scripts/hs_extract.tcl
	@mkdir -p build/compare
	CELLS="$(HS_CELLS)" $(MAGIC) scripts/hs_extract.tcl < /dev/null > build/compare/hs_extract.log 2>&1 || { cat build/compare/hs_extract.log; exit 1; }
	@grep -q "^hs_extract: done" build/compare/hs_extract.log || { cat build/compare/hs_extract.log; exit 1; }
$(HS_SCHEMATICS) &: $(HS_PLAIN) char/compare.tcl cells/cells.tcl
	tclsh char/compare.tcl -schematics
$(HS_EXTRACTED) &: $(HS_SCHEMATICS) signoff/compare_hs.toml
	$(SIGNOFF) extract signoff/compare_hs.toml

# Place and route the SECDED decoder through ORFS on the library's own platform, time it at every corner,
# then compare the router's pin vias with the kit's reachable tracks
# The closing corner must leave a slack of the margin's share of the period, so that the rebuilt Liberty's
# 1% and the flow's spread from run to run cannot fail it.
# The flow starts from the netlist of block/synth.tcl and keeps its own results, so stale ones are removed first.
block: $(BLOCK_RESULTS)/6_final.odb build/reports/pusheet.txt
	@for corner in $(CORNERS); do \
	    margin=0; [ $$corner = $(BLOCK_CLOSING) ] && margin=$(BLOCK_MARGIN); \
	    BLOCK_CORNER=$$corner BLOCK_MARGIN=$$margin BLOCK_RESULTS=$(CURDIR)/$(BLOCK_RESULTS) BLOCK_SDC=$(CURDIR)/block/secded_decoder.sdc \
	        sta -no_splash -exit block/sta.tcl > build/block/sta_$$corner.log 2>&1 \
	        || { cat build/block/sta_$$corner.log; exit 1; }; \
	    grep "^sta: $$corner worst setup slack " build/block/sta_$$corner.log || { cat build/block/sta_$$corner.log; exit 1; }; \
	done
	@BLOCK_DEF=$(CURDIR)/$(BLOCK_RESULTS)/6_final.def KIT_REPORT=$(CURDIR)/build/reports/pusheet.txt \
	    BLOCK_LEF="$(CURDIR)/build/platform/pusheet/lef/pusheet.tlef $(CURDIR)/build/platform/pusheet/lef/pusheet_merged.lef" \
	    PIN_ACCESS_REPORT=$(CURDIR)/reports/pin_access.txt \
	    openroad -no_splash -exit block/pin_access.tcl > build/block/pin_access.log 2>&1 \
	    || { cat build/block/pin_access.log; exit 1; }
	@grep "^pin_access: \|^landings on \|^pins at or below \|^vias off \|^pins reached \|^pins not " build/block/pin_access.log
$(BLOCK_SYNTH): block/secded_decoder.v block/synth.tcl block/secded_decoder.sdc liberty/pusheet__ss_100C_1v60.lib
	yosys -q -c block/synth.tcl
$(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.v $(BLOCK_RESULTS)/6_final.spef &: $(BLOCK_SYNTH) $(BLOCK_SOURCES) liberty/pusheet__ss_100C_1v60.lib $(GDS) $(CELLS:%=lef/%.lef)
	tclsh block/platform.tcl
	rm -rf build/block/results build/block/objects build/block/logs build/block/reports
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk BLOCK_ROOT=$(CURDIR) \
	    WORK_HOME=$(CURDIR)/build/block

# Audit the project's library for the block's pin-access comparison
# Only the access lines are read there, so findings are left for make reports to fail on.
build/reports/pusheet.txt: $(GDS) $(CELLS:%=build/lef/%.lef) $(CELLS:%=manifest/%.cuts) bin/pusheet $(wildcard pusheet/*.tcl) \
        block/tapcell.tcl libraries/pusheet.tcl cells/cells.tcl $(TEMPLATE)
	@bin/pusheet check libraries/pusheet.tcl > build/pusheet_check.log; \
	if [ $$? -eq 2 ]; then cat build/pusheet_check.log; exit 1; fi; grep "^result:" build/pusheet_check.log

# Audit both libraries with the QA kit
# Findings fail the project's own library; on the PDK's library only a check that cannot run fails.
reports: gds lef hdlef
	@start=$$(date +%s); bin/pusheet check libraries/pusheet.tcl > build/pusheet_check.log; status=$$?; \
	grep "^result:" build/pusheet_check.log; echo "make: pusheet check of pusheet took $$(( $$(date +%s) - start )) s"; \
	if [ $$status -ne 0 ]; then cat build/pusheet_check.log; exit 1; fi
	@start=$$(date +%s); bin/pusheet check libraries/sky130_fd_sc_hd.tcl > build/pusheet_check_hd.log; status=$$?; \
	grep "^result:" build/pusheet_check_hd.log; echo "make: pusheet check of sky130_fd_sc_hd took $$(( $$(date +%s) - start )) s"; \
	if [ $$status -eq 2 ]; then cat build/pusheet_check_hd.log; exit 1; fi
	cp build/reports/pusheet.txt build/reports/sky130_fd_sc_hd.txt reports/

test: tests reports signoff signoff-kitref

tests: schematic liberty block hdlef
	@start=$$(date +%s); tclsh tests/all.tcl; status=$$?; \
	echo "make: tests took $$(( $$(date +%s) - start )) s"; exit $$status

# Bring the views and the block up to date, then sign off
# The verdict goes into the kit's report of the library whatever it is, and make fails as signoff does.
signoff: views liberty verilog block reports
	@start=$$(date +%s); $(SIGNOFF) run signoff/pusheet.toml; status=$$?; \
	echo "make: signoff took $$(( $$(date +%s) - start )) s"; \
	bin/pusheet report libraries/pusheet.tcl > build/pusheet_report.log || { cat build/pusheet_report.log; exit 1; }; \
	exit $$status

signoff-kitref: kitref
	@start=$$(date +%s); $(SIGNOFF) run signoff/kitref.toml; status=$$?; \
	echo "make: signoff of kitref took $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
