# buf_2 layout

namespace eval ::pusheet::draw {
    begin buf_2 5 logic

    # Draw the input inverter's narrow diffusion and the output's full one
    rect ndiff 0.135 0.315 0.75 0.735
    rect ndiff 0.75 0.315 1.975 1.055
    rect pdiff 0.135 2.235 0.75 3.015
    rect pdiff 0.75 1.895 1.975 3.015

    # Draw the input gate and the two output fingers
    foreach column {0.60 1.08 1.635} {
        rect poly [expr {$column - 0.075}] 0.185 [expr {$column + 0.075}] 3.145
    }
    gate scnfet 0.525 0.315 0.675 0.735
    gate scpfet 0.525 2.235 0.675 3.015
    foreach column {1.08 1.635} {
        gate scnfet [expr {$column - 0.075}] 0.315 [expr {$column + 0.075}] 1.055
        gate scpfet [expr {$column - 0.075}] 1.895 [expr {$column + 0.075}] 3.015
    }

    # Contact the input inverter's drain and the shared source
    foreach column {0.26 0.815} {
        via ndiffc $column 0.525
        via pdiffc $column 2.455
        via pdiffc $column 2.795
    }

    # Contact the output drain and the outer source
    foreach column {1.42 1.85} {
        foreach y {0.49 0.87} {
            via ndiffc $column $y
        }
        foreach y {2.07 2.455 2.84} {
            via pdiffc $column $y
        }
    }

    # Tie the sources to the straps
    rect locali 0.65 0 0.98 0.61
    rect locali 0.65 2.37 0.98 3.33
    rect locali 1.765 0 1.935 1.035
    rect locali 1.765 1.905 1.935 3.33

    # Take the inverted input to both output gates
    rect locali 0.175 0.36 0.345 2.96
    rect locali 0.175 0.78 1.165 0.95
    rect locali 0.995 0.78 1.165 1.495
    rect poly 0.945 1.165 1.215 1.495
    rect poly 1.005 1.245 1.71 1.415
    via polycont 1.08 1.33

    # Bring input A to a poly contact above the inverted input
    rect poly 0.465 1.165 0.735 1.495
    via polycont 0.60 1.33
    set a_pin {0.515 1.165 0.685 2.2}
    rect locali {*}$a_pin

    # Join the output drains into X
    set x_pin {1.335 0.325 1.505 3.005}
    rect locali {*}$x_pin

    pin A locali {*}$a_pin 1 input signal
    set next [supplies 2]
    pin X locali {*}$x_pin $next output signal
}
