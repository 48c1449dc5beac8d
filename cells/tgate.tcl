# Transmission-gate cell layout

# tgmux2_1 and xor2_1 share one floorplan. From left to right the gates are the
# output inverter, the first data inverter, the two transmission gates, the
# second data inverter and the select inverter. The select net runs as poly
# from the second transmission gate across the split gate of the second data
# inverter to the select inverter, and the inverted select, the pass node and
# (in xor2_1) the first data inverter's output cross the cell on met1.

namespace eval ::pusheet::draw {}

# Draw one transmission-gate cell; variant is mux or xor
proc ::pusheet::draw::tgate {name variant} {
    if {$variant ni {mux xor}} {
        error "unknown transmission-gate variant '$variant'"
    }
    begin $name 8 logic

    # Set the gate and contact columns
    set x1 0.26
    set c1 0.47
    set x2 0.68
    set c2 0.96
    set x3 1.23
    set c3 1.57
    set x4 1.91
    set c4 2.25
    set x5 2.59
    set c5 2.93
    set x6 3.14
    set c6 3.35
    set x7 3.56
    set jog 0.795
    set right 3.685

    # Set the diffusion rows
    set ny0 0.315
    set ny1 0.735
    set out_ny1 0.915
    set py0 2.235
    set py1 3.015
    set out_py0 2.035

    # Draw the diffusion, full height under the output inverter
    rect ndiff 0.135 $ny0 $jog $out_ny1
    rect ndiff $jog $ny0 $right $ny1
    rect pdiff 0.135 $out_py0 $jog $py1
    rect pdiff $jog $py0 $right $py1

    # Draw the full-height gates
    foreach column [list $c1 $c2 $c6] {
        rect poly [expr {$column - 0.075}] 0.185 [expr {$column + 0.075}] 3.145
    }

    # Split the transmission gates and the second data inverter
    rect poly [expr {$c3 - 0.075}] 0.185 [expr {$c3 + 0.075}] 1.175
    rect poly [expr {$c3 - 0.075}] 1.385 [expr {$c3 + 0.075}] 3.145
    rect poly [expr {$c4 - 0.075}] 0.185 [expr {$c4 + 0.075}] 1.535
    rect poly [expr {$c4 - 0.075}] 1.745 [expr {$c4 + 0.075}] 3.145
    rect poly [expr {$c5 - 0.075}] 0.185 [expr {$c5 + 0.075}] 1.175
    rect poly [expr {$c5 - 0.075}] 1.745 [expr {$c5 + 0.075}] 3.145

    # Run the select net as poly from the transmission gates to the select inverter
    rect poly [expr {$c3 - 0.075}] 1.385 [expr {$c6 + 0.075}] 1.535

    # Mark the transistors
    gate scnfet [expr {$c1 - 0.075}] $ny0 [expr {$c1 + 0.075}] $out_ny1
    gate scpfet [expr {$c1 - 0.075}] $out_py0 [expr {$c1 + 0.075}] $py1
    foreach column [list $c2 $c3 $c4 $c5 $c6] {
        gate scnfet [expr {$column - 0.075}] $ny0 [expr {$column + 0.075}] $ny1
        gate scpfet [expr {$column - 0.075}] $py0 [expr {$column + 0.075}] $py1
    }

    # Contact the output drain, one cut in the nFET and three in the pFET
    via ndiffc $x1 0.48
    foreach y {2.185 2.525 2.865} {
        via pdiffc $x1 $y
    }

    # Contact the other sources and drains
    foreach column [list $x2 $x3 $x4 $x5 $x6 $x7] {
        via ndiffc $column 0.525
        via pdiffc $column 2.455
        via pdiffc $column 2.795
    }

    # Tie the inverter sources to the straps
    foreach column [list $x2 $x6] {
        rect locali [expr {$column - 0.165}] 0 [expr {$column + 0.165}] 0.61
        rect locali [expr {$column - 0.165}] 2.37 [expr {$column + 0.165}] 3.33
    }

    # Join the n and p sides of the inner nets
    foreach column [list $x3 $x4 $x5 $x7] {
        rect locali [expr {$column - 0.085}] 0.36 [expr {$column + 0.085}] 2.96
    }

    # Draw output X as a strap along the left edge
    rect locali 0.175 0.315 0.345 0.645
    rect locali 0.175 2.02 0.345 3.03
    rect locali 0.085 0.315 0.255 3.03

    # Bring the pass node to the output gate on met1
    rect poly 0.345 1.055 0.675 1.325
    via polycont 0.51 1.19
    rect locali 0.425 1.025 0.595 1.38
    met1_link 1.295 0.51 $x4

    # Bring the inverted select to the transmission gates on met1
    rect poly [expr {$c3 - 0.135}] 0.845 [expr {$c3 + 0.135}] 1.175
    via polycont $c3 1.01
    rect locali [expr {$c3 - 0.085}] 0.845 [expr {$c3 + 0.085}] 1.75
    rect poly [expr {$c4 - 0.135}] 1.745 [expr {$c4 + 0.135}] 2.075
    via polycont $c4 1.91
    rect locali [expr {$c4 - 0.085}] 1.58 [expr {$c4 + 0.085}] 2.075
    met1_link 1.665 $c3 $c4 $x7

    # Contact the select net beside the second transmission gate
    rect poly [expr {$c4 - 0.135}] 0.845 [expr {$c4 + 0.135}] 1.175
    via polycont $c4 1.01
    set select_pin [list [expr {$c4 - 0.085}] 0.47 [expr {$c4 + 0.085}] 1.175]
    rect locali {*}$select_pin

    # Contact the first data inverter's gate left of it, over the output inverter's pad
    set first_x 0.89
    rect poly [expr {$first_x - 0.135}] 1.535 [expr {$c2 + 0.065}] 1.865
    via polycont $first_x 1.70
    if {$variant eq "mux"} {
        set first_pin [list [expr {$first_x - 0.085}] 1.535 [expr {$first_x + 0.085}] 2.15]
    } else {
        set first_pin [list [expr {$first_x - 0.085}] 0.78 [expr {$first_x + 0.085}] 2.15]
    }
    rect locali {*}$first_pin

    # Contact both halves of the second data inverter's gate and join them on li1
    foreach y {1.01 1.91} {
        rect poly [expr {$c5 - 0.135}] [expr {$y - 0.165}] [expr {$c5 + 0.135}] [expr {$y + 0.165}]
        via polycont $c5 $y
    }
    set second [list [expr {$c5 - 0.085}] 0.845 [expr {$c5 + 0.085}] 2.12]
    rect locali {*}$second

    # In xor2_1 the second data inverter takes the first one's output
    if {$variant eq "xor"} {
        met1_link 2.035 $x3 $c5
    }

    # Label the ports in the PDK's order
    set x_pin [list 0.085 0.315 0.255 3.03]
    if {$variant eq "mux"} {
        pin A0 locali {*}$first_pin 1 input signal
        pin A1 locali {*}$second 2 input signal
        pin S locali {*}$select_pin 3 input signal
        set next [supplies 4]
    } else {
        pin A locali {*}$select_pin 1 input signal
        pin B locali {*}$first_pin 2 input signal
        set next [supplies 3]
    }
    pin X locali {*}$x_pin $next output signal
}
