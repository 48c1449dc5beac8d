# ORFS platform of the pusheet library

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root template pusheet.tcl]
source [file join $root cells cells.tcl]

# Stop with a message
proc fail {message} {
    puts stderr "platform: $message"
    exit 1
}

# Read a whole file
proc slurp {path} {
    if {![file isfile $path]} {
        fail "$path not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Write a whole file
proc spit {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

if {![info exists env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
}
set source [file join $env(FLOW_HOME) platforms sky130hs]
set corner ss_100C_1v60
if {[info exists env(BLOCK_SIZING_CORNER)]} {
    set corner $env(BLOCK_SIZING_CORNER)
}
set platform [file join $root build platform pusheet]
if {[info exists env(BLOCK_PLATFORM)]} {
    set platform [file normalize $env(BLOCK_PLATFORM)]
}
if {![string match [file join $root build]/* $platform]} {
    fail "the platform folder $platform lies outside build/"
}
set site [::pusheet::tval site]
file delete -force $platform
file mkdir $platform

# Rename the high-speed library's site in its technology LEF
set tlef [slurp [file join $source lef sky130_fd_sc_hs.tlef]]
if {[regsub -all -line {^(SITE|END) unit$} $tlef "\\1 $site" tlef] != 2} {
    fail "the sky130hs technology LEF has no single site unit"
}

# Add the well layers that the cells' well pins name, ahead of the routing layers as in sky130hd
# The sky130hs technology LEF has neither, so OpenROAD would warn of undefined layers on every read of the cells.
if {[regexp -line {^LAYER (nwell|pwell)$} $tlef]} {
    fail "the sky130hs technology LEF already holds a well layer"
}
if {![regexp -line {^\s*LAYER LEF58_TYPE STRING ;$} $tlef]} {
    fail "the sky130hs technology LEF defines no LEF58_TYPE layer property"
}
set wells ""
foreach {layer type} {nwell NWELL pwell PWELL} {
    append wells "LAYER $layer\n  TYPE MASTERSLICE ;\n  PROPERTY LEF58_TYPE \"TYPE $type ;\" ;\nEND $layer\n\n"
}
if {[regsub -all -line {^LAYER li1$} $tlef "${wells}LAYER li1" tlef] != 1} {
    fail "the sky130hs technology LEF has no single layer li1"
}
spit [file join $platform lef pusheet.tlef] $tlef

# Merge the cells' LEF into one library
set cells [dict keys $::pusheet::cells]
set macros {}
foreach cell $cells {
    set text [slurp [file join $root lef $cell.lef]]
    if {![regexp "\nMACRO $cell\n.*\nEND $cell\n" $text macro]} {
        fail "lef/$cell.lef holds no MACRO $cell"
    }
    append macros [string trimleft $macro \n]
}
spit [file join $platform lef pusheet_merged.lef] \
    "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n\n${macros}\nEND LIBRARY\n"

# Copy the sizing corner's Liberty and each cell's GDS
# The flow times and repairs at the slow corner, because the library is signed off there; make compare sizes at tt.
set liberty pusheet__$corner.lib
if {![file isfile [file join $root liberty $liberty]]} {
    fail "liberty/$liberty not found for the corner $corner"
}
file mkdir [file join $platform lib] [file join $platform gds]
file copy [file join $root liberty $liberty] [file join $platform lib]
foreach cell $cells {
    set gds [file join $root build gds $cell.gds]
    if {![file isfile $gds]} {
        fail "$gds not found; run make gds"
    }
    file copy $gds [file join $platform gds]
}

# Copy the flow's own settings for the process, which do not depend on the cells
foreach name {pdn.tcl fastroute.tcl setRC.tcl rcx_patterns.rules fill.json} {
    file copy [file join $source $name] [file join $platform $name]
}
# Take the KLayout technology of sky130hd, whose LEF/DEF settings KLayout 0.30 still reads
# The sky130hs file gives its suffixes in tags that KLayout no longer reads, so the routing is streamed out on unmapped layers.
set hd [file join $env(FLOW_HOME) platforms sky130hd]
spit [file join $platform pusheet.lyp] [slurp [file join $hd sky130hd.lyp]]
set lyt [slurp [file join $hd sky130hd.lyt]]
if {![regsub {<layer-properties_file>sky130hd.lyp</layer-properties_file>} $lyt \
        {<layer-properties_file>pusheet.lyp</layer-properties_file>} lyt]} {
    fail "the sky130hd KLayout technology names no sky130hd.lyp"
}
spit [file join $platform pusheet.lyt] $lyt

# Write the li1 and met1 tracks of the template, and keep the upper layers as sky130hs has them
set first [::pusheet::tval track_first]
set pitch [::pusheet::tval met1_pitch]
set site_width [::pusheet::tval site_width]
set tracks {}
foreach line [split [string trim [slurp [file join $source make_tracks.tcl]]] \n] {
    switch -regexp -- $line {
        {^make_tracks li1 } {
            set line "make_tracks li1 -x_offset [expr {$site_width / 2.0}] -x_pitch $site_width -y_offset $first -y_pitch $pitch"
        }
        {^make_tracks met1 } {
            set line "make_tracks met1 -x_offset $first -x_pitch $pitch -y_offset $first -y_pitch $pitch"
        }
    }
    lappend tracks $line
}
if {[llength [lsearch -all -regexp $tracks {^make_tracks (li1|met1) }]] != 2} {
    fail "the sky130hs track script does not set li1 and met1 tracks once each"
}
spit [file join $platform make_tracks.tcl] "[join $tracks \n]\n"

# Place the taps at the pitch derived from the latch-up rules
spit [file join $platform tapcell.tcl] \
    "source [file join $root block tapcell.tcl]\n::tapcell::place\n"

# Write the platform's settings
set gds_files [lmap cell $cells {file join $platform gds $cell.gds}]
spit [file join $platform config.mk] [join [list \
    "# Generated by block/platform.tcl" \
    "export PROCESS = 130" \
    "export TECH_LEF = \$(PLATFORM_DIR)/lef/pusheet.tlef" \
    "export SC_LEF = \$(PLATFORM_DIR)/lef/pusheet_merged.lef" \
    "export LIB_FILES = \$(PLATFORM_DIR)/lib/$liberty \$(ADDITIONAL_LIBS)" \
    "export GDS_FILES = [join $gds_files " "] \$(ADDITIONAL_GDS)" \
    "export DONT_USE_CELLS +=" \
    "export FILL_CELLS = fill_1" \
    "export TIEHI_CELL_AND_PORT = conb_1 HI" \
    "export TIELO_CELL_AND_PORT = conb_1 LO" \
    "export MIN_BUF_CELL_AND_PORTS = buf_2 A X" \
    "export ABC_DRIVER_CELL = buf_2" \
    "export ABC_LOAD_IN_FF = 5" \
    "export PLACE_SITE = $site" \
    "export IO_PLACER_H ?= met3" \
    "export IO_PLACER_V ?= met2" \
    "export PDN_TCL ?= \$(PLATFORM_DIR)/pdn.tcl" \
    "export TAP_CELL_NAME = tap" \
    "export TAPCELL_TCL ?= \$(PLATFORM_DIR)/tapcell.tcl" \
    "export PLACE_DENSITY ?= 0.50" \
    "export MIN_ROUTING_LAYER = met1" \
    "export MIN_CLK_ROUTING_LAYER = met3" \
    "export MAX_ROUTING_LAYER = met5" \
    "export FASTROUTE_TCL ?= \$(PLATFORM_DIR)/fastroute.tcl" \
    "export KLAYOUT_TECH_FILE = \$(PLATFORM_DIR)/pusheet.lyt" \
    "export FILL_CONFIG = \$(PLATFORM_DIR)/fill.json" \
    "export RCX_RULES = \$(PLATFORM_DIR)/rcx_patterns.rules" \
    "export PWR_NETS_VOLTAGES ?= VDD 1.8" \
    "export GND_NETS_VOLTAGES ?= VSS 0.0" \
    "export IR_DROP_LAYER ?= met1" \
    "export REMOVE_CELLS_FOR_LEC = tap" ""] \n]

puts "platform: wrote [string range $platform [string length $root]+1 end] with [llength $cells] cells and the $corner Liberty"
