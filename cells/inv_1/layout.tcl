# inv_1 layout

namespace eval ::pusheet::draw {
    begin inv_1 3 logic

    # Draw the nFET (W 0.74) and pFET (W 1.12) around one vertical gate
    rect ndiff 0.365 0.315 1.085 1.055
    rect pdiff 0.365 1.895 1.085 3.015
    rect poly 0.65 0.185 0.80 3.145
    gate scnfet 0.65 0.315 0.80 1.055
    gate scpfet 0.65 1.895 0.80 3.015

    # Contact the sources and drains
    foreach y {0.49 0.87} {
        via ndiffc 0.51 $y
        via ndiffc 0.94 $y
    }
    foreach y {2.07 2.455 2.84} {
        via pdiffc 0.51 $y
        via pdiffc 0.94 $y
    }

    # Tie the sources to the straps
    rect locali 0.425 0 0.595 1.035
    rect locali 0.425 1.905 0.595 3.33

    # Bring the gate out to a poly contact left of it
    rect poly 0.32 1.315 0.65 1.585
    via polycont 0.485 1.45

    # Draw input A as an L of li1 along the left edge
    rect locali 0.085 0.47 0.255 2.49
    rect locali 0.085 1.205 0.65 1.735

    # Join the drains into output Y
    rect locali 0.855 0.325 1.025 3.005

    pin A locali 0.085 0.47 0.255 2.49 1 input signal
    set next [supplies 2]
    pin Y locali 0.855 0.325 1.025 3.005 $next output signal
}
