# conb_1 layout

namespace eval ::pusheet::draw {
    begin conb_1 3 logic

    # Draw one nFET and one pFET on a gate split in two
    rect ndiff 0.135 0.315 1.065 0.735
    rect pdiff 0.135 2.235 1.065 3.015
    rect poly 0.525 0.185 0.675 1.145
    rect poly 0.525 1.78 0.675 3.145
    gate scnfet 0.525 0.315 0.675 0.735
    gate scpfet 0.525 2.235 0.675 3.015

    # Contact the drains and sources
    foreach column {0.26 0.94} {
        via ndiffc $column 0.525
        via pdiffc $column 2.455
        via pdiffc $column 2.795
    }

    # Tie the pFET source to VPWR and the nFET source to VGND
    rect locali 0.095 2.37 0.425 3.33
    rect locali 0.775 0 1.105 0.61

    # Drive the nFET gate from HI, the pFET's drain
    rect poly 0.435 0.875 0.765 1.145
    via polycont 0.60 1.01
    set hi_pin {0.855 0.845 1.025 2.96}
    rect locali {*}$hi_pin
    rect locali 0.515 0.845 1.025 1.175

    # Drive the pFET gate from LO, the nFET's drain
    rect poly 0.435 1.78 0.765 2.05
    via polycont 0.60 1.915
    set lo_pin {0.175 0.36 0.345 2.08}
    rect locali {*}$lo_pin
    rect locali 0.175 1.75 0.685 2.08

    set next [supplies 1]
    pin HI locali {*}$hi_pin $next output signal
    pin LO locali {*}$lo_pin [incr next] output signal
}
