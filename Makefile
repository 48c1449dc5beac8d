# pusheet build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
SIGNOFF ?= signoff

CELLS := inv_1 tgmux2_1 xor2_1 tap fill_1
SITE := pusheet_unit
TEMPLATE := template/pusheet.tcl template/draw.tcl

SCHEMATICS := $(CELLS:%=build/schematic/%.spice)
MAGS := $(CELLS:%=build/mag/%.mag)
GDS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef) build/lef/$(SITE).lef

.PHONY: all views schematic mag gds lef test tests signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: views

views: schematic mag gds lef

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

test: tests signoff

tests: schematic
	@start=$$(date +%s); tclsh tests/all.tcl; status=$$?; \
	echo "make: tests took $$(( $$(date +%s) - start )) s"; exit $$status

# Bring the views up to date, then sign off
signoff: views
	@start=$$(date +%s); $(SIGNOFF) run signoff/pusheet.toml; status=$$?; \
	echo "make: signoff took $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
