# buf_2 layout

namespace eval ::pusheet::draw {
    begin buf_2 5 logic

    # Draw one nFET diffusion under all three gates, and the input pFET taller than the output's
    # The gate contacts sit between them, so the nFETs stop 0.275 um below the contact centres (licon.14).
    # The pFET diffusion steps down 0.25 um past the input gate (poly.7).
    rect ndiff 0.135 0.315 1.975 1.215
    rect pdiff 0.135 1.845 0.925 3.015
    rect pdiff 0.925 1.895 1.975 3.015

    # Draw the input gate and the two output fingers
    foreach column {0.60 1.08 1.635} {
        rect poly [expr {$column - 0.075}] 0.185 [expr {$column + 0.075}] 3.145
        gate scnfet [expr {$column - 0.075}] 0.315 [expr {$column + 0.075}] 1.215
    }
    gate scpfet 0.525 1.845 0.675 3.015
    foreach column {1.08 1.635} {
        gate scpfet [expr {$column - 0.075}] 1.895 [expr {$column + 0.075}] 3.015
    }

    # Contact the input inverter's drain
    foreach y {0.525 0.905} {
        via ndiffc 0.26 $y
    }
    foreach y {2.025 2.41 2.795} {
        via pdiffc 0.26 $y
    }

    # Contact the shared source below the inverted input's strap
    via ndiffc 0.815 0.525
    foreach y {2.455 2.795} {
        via pdiffc 0.815 $y
    }

    # Contact the output drain and the outer source
    foreach column {1.42 1.85} {
        foreach y {0.49 0.87} {
            via ndiffc $column $y
        }
        foreach y {2.06 2.445 2.83} {
            via pdiffc $column $y
        }
    }

    # Tie the sources to the straps
    rect locali 0.65 0 0.98 0.61
    rect locali 0.65 2.37 0.98 3.33
    rect locali 1.765 0 1.935 1.035
    rect locali 1.765 1.895 1.935 3.33

    # Take the inverted input over the nFETs to both output gates
    rect locali 0.175 0.36 0.345 2.96
    rect locali 0.175 1.005 1.165 1.175
    rect locali 0.995 1.005 1.165 1.675
    rect poly 0.945 1.345 1.215 1.675
    rect poly 1.005 1.425 1.71 1.595
    via polycont 1.08 1.51

    # Bring input A to a poly contact above the inverted input
    rect poly 0.465 1.345 0.735 1.675
    via polycont 0.60 1.51
    set a_pin {0.515 1.345 0.685 2.2}
    rect locali {*}$a_pin

    # Join the output drains into X
    set x_pin {1.335 0.325 1.505 3.005}
    rect locali {*}$x_pin

    pin A locali {*}$a_pin 1 input signal
    set next [supplies 2]
    pin X locali {*}$x_pin $next output signal
}
