# inv_4 layout

namespace eval ::pusheet::draw {
    begin inv_4 5 logic

    # Draw four fingers, each with an nFET of W 0.88 and a pFET of W 1.17
    # The pFETs start at the nwell's lowest allowed edge, and the nFETs stop 0.19 um below the input contact (licon.14).
    rect ndiff 0.135 0.315 2.065 1.195
    rect pdiff 0.135 1.845 2.065 3.015
    foreach column {0.47 0.89 1.31 1.73} {
        rect poly [expr {$column - 0.075}] 0.185 [expr {$column + 0.075}] 3.145
        gate scnfet [expr {$column - 0.075}] 0.315 [expr {$column + 0.075}] 1.195
        gate scpfet [expr {$column - 0.075}] 1.845 [expr {$column + 0.075}] 3.015
    }

    # Join the gates with a poly bar between the rows and contact it in the middle
    rect poly 0.395 1.355 1.805 1.625
    via polycont 1.10 1.49

    # Contact the outer sources and both drains
    foreach column {0.26 0.68 1.52 1.94} {
        foreach y {0.49 0.87} {
            via ndiffc $column $y
        }
        foreach y {2.02 2.405 2.79} {
            via pdiffc $column $y
        }
    }

    # Contact the middle source's nFETs low, where the output crosses above them
    via ndiffc 1.10 0.49
    foreach y {2.02 2.405 2.79} {
        via pdiffc 1.10 $y
    }

    # Tie the sources to the straps
    foreach column {0.26 1.94} {
        rect locali [expr {$column - 0.085}] 0 [expr {$column + 0.085}] 1.035
        rect locali [expr {$column - 0.085}] 1.855 [expr {$column + 0.085}] 3.33
    }
    rect locali 0.935 0 1.265 0.575
    rect locali 0.935 1.935 1.265 3.33

    # Join both drains into output Y below the input contact
    rect locali 0.595 0.325 0.765 3.005
    rect locali 1.435 0.325 1.605 3.005
    rect locali 0.595 0.745 1.605 0.955

    # Draw input A over its contact, between the drains
    set a_pin {1.015 1.21 1.185 1.75}
    rect locali {*}$a_pin

    pin A locali {*}$a_pin 1 input signal
    set next [supplies 2]
    pin Y locali 0.595 0.325 0.765 3.005 $next output signal
}
