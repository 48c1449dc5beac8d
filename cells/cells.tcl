# pusheet cells

namespace eval ::pusheet {}

# Ports are in netlist order. Functions use Liberty syntax.
# Each pass node is named as in the schematic, with the level it settles to as a function of the inputs.
# A flip-flop names its clock, data and stored state in ff, and its outputs and pass nodes may read the state.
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
    tgmux2_1 {
        kind logic
        sites 8
        ports {A0 A1 S VGND VNB VPB VPWR X}
        inputs {A0 A1 S}
        outputs {X {(A0&!S) | (A1&S)}}
        drive 1
        pass_nodes {pass {!((A0&!S) | (A1&S))}}
    }
    xor2_1 {
        kind logic
        sites 8
        ports {A B VGND VNB VPB VPWR X}
        inputs {A B}
        outputs {X {(A&!B) | (!A&B)}}
        drive 1
        pass_nodes {pass {(A&B) | (!A&!B)}}
    }
    buf_2 {
        kind logic
        sites 5
        ports {A VGND VNB VPB VPWR X}
        inputs {A}
        outputs {X {A}}
        drive 2
        pass_nodes {}
    }
    conb_1 {
        kind logic
        sites 3
        ports {VGND VNB VPB VPWR HI LO}
        inputs {}
        outputs {HI {1} LO {0}}
        drive 1
        pass_nodes {}
    }
    inv_4 {
        kind logic
        sites 5
        ports {A VGND VNB VPB VPWR Y}
        inputs {A}
        outputs {Y {!A}}
        drive 4
        pass_nodes {}
    }
    xnor2_1 {
        kind logic
        sites 7
        ports {A B VGND VNB VPB VPWR Y}
        inputs {A B}
        outputs {Y {(A&B) | (!A&!B)}}
        drive 1
        pass_nodes {pass {(A&!B) | (!A&B)}}
    }
    and2_1 {
        kind logic
        sites 5
        ports {A B VGND VNB VPB VPWR X}
        inputs {A B}
        outputs {X {A&B}}
        drive 1
        pass_nodes {pass {!(A&B)}}
    }
    or2_1 {
        kind logic
        sites 6
        ports {A B VGND VNB VPB VPWR X}
        inputs {A B}
        outputs {X {A|B}}
        drive 1
        pass_nodes {pass {!(A|B)}}
    }
    dfxtp_1 {
        kind logic
        sites 17
        ports {CLK D VGND VNB VPB VPWR Q}
        inputs {CLK D}
        outputs {Q {IQ}}
        drive 1
        pass_nodes {master {(!CLK&!D) | (CLK&!IQ)} slave {IQ}}
        ff {clocked_on CLK next_state D state IQ}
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
