# pusheet cells

namespace eval ::pusheet {}

# Ports are in netlist order. Functions use Liberty syntax.
set ::pusheet::cells {
    inv_1 {
        kind logic
        sites 3
        ports {A VGND VNB VPB VPWR Y}
        inputs {A}
        outputs {Y {!A}}
        drive 1
        pass_nodes {}
    }
    tap {
        kind tap
        sites 1
        ports {VGND VPWR}
        inputs {}
        outputs {}
        drive {}
        pass_nodes {}
    }
    fill_1 {
        kind fill
        sites 1
        ports {VGND VNB VPB VPWR}
        inputs {}
        outputs {}
        drive {}
        pass_nodes {}
    }
}

# Return one field of a cell
proc ::pusheet::cell {name field} {
    if {![dict exists $::pusheet::cells $name]} {
        error "no cell '$name' in cells/cells.tcl"
    }
    return [dict get $::pusheet::cells $name $field]
}
