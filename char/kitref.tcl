# Reference cells of the PDK

namespace eval ::char {
    variable kit_text {}
}

# Ports are in the order of the PDK's netlists. Functions use Liberty syntax.
set ::char::kitref {
    sky130_fd_sc_hd__inv_1 {
        kind logic
        ports {A VGND VNB VPB VPWR Y}
        inputs {A}
        outputs {Y {!A}}
    }
    sky130_fd_sc_hd__mux2_1 {
        kind logic
        ports {A0 A1 S VGND VNB VPB VPWR X}
        inputs {A0 A1 S}
        outputs {X {(A0&!S) | (A1&S)}}
    }
    sky130_fd_sc_hd__xor2_1 {
        kind logic
        ports {A B VGND VNB VPB VPWR X}
        inputs {A B}
        outputs {X {(A&!B) | (!A&B)}}
    }
}

# Return the group of one cell in the PDK's Liberty file of a corner
proc ::char::kit_cell {cell corner} {
    variable kit_text
    global env
    if {![dict exists $kit_text $corner]} {
        set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
        set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
        set path [file join $pdk_root $pdk libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
        if {![file isfile $path]} {
            error "kitref: no PDK Liberty at $path"
        }
        set handle [open $path]
        dict set kit_text $corner [read $handle]
        close $handle
    }
    set text [dict get $kit_text $corner]
    set begin [string first "cell (\"$cell\")" $text]
    if {$begin < 0} {
        error "kitref: no cell $cell in the PDK's Liberty at $corner"
    }
    set end [string first "\n    cell (" $text [expr {$begin + 1}]]
    return [string range $text $begin [expr {$end < 0 ? "end" : $end}]]
}

# Return the PDK's input transition and load index of a cell, from its first delay table
proc ::char::kit_grid {cell corner} {
    set group [kit_cell $cell $corner]
    set start [string first "cell_rise (" $group]
    if {$start < 0 || ![regexp -start $start {index_1\("([^"]+)"\);\s*index_2\("([^"]+)"\)} $group -> slews loads]} {
        error "kitref: no delay index for $cell at $corner"
    }
    return [list [split [string map {" " ""} $slews] ,] [split [string map {" " ""} $loads] ,]]
}

# Return the PDK's area of a cell
proc ::char::kit_area {cell corner} {
    if {![regexp {area\s*:\s*([0-9.]+)} [kit_cell $cell $corner] -> area]} {
        error "kitref: no area for $cell at $corner"
    }
    return $area
}
