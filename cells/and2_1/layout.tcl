# and2_1 layout

namespace eval ::pusheet::draw {
    begin and2_1 5 logic

    # Set the gate and contact columns
    # From left to right: B inverter, GDI gate of A, keeper, output inverter.
    set x0 0.30
    set c1 0.51
    set x1 0.72
    set c2 0.93
    set x2 1.14
    set c3 1.35
    set x3 1.68
    set c4 1.89
    set x4 2.10
    set right 2.225

    # Set the diffusion rows
    # The B inverter, the GDI pFET and the keeper share one pFET row of the keeper's width, which leaves room
    # above it for the keeper's gate contact. The output pFET steps up 0.335 um past its gate, so that its
    # source contact keeps its enclosure (poly.7).
    set ny0 0.315
    set inner_ny1 1.105
    set out_ny1 1.25
    set py0 1.845
    set inner_py1 2.265
    set inner_py 2.14
    set out_py1 2.685
    set step [expr {$c4 - 0.075 - 0.26}]

    # Draw the diffusion
    rect ndiff 0.175 $ny0 [expr {$x2 + 0.125}] $inner_ny1
    rect ndiff [expr {$x3 - 0.125}] $ny0 $right $out_ny1
    rect pdiff 0.155 $py0 $right $inner_py1
    rect pdiff $step $py0 $right $out_py1

    # Draw the B and A gates across both rows, and the keeper's gate over the pFETs only
    foreach column [list $c1 $c2] {
        rect poly [expr {$column - 0.075}] [expr {$ny0 - 0.13}] [expr {$column + 0.075}] [expr {$inner_py1 + 0.13}]
        gate scnfet [expr {$column - 0.075}] $ny0 [expr {$column + 0.075}] $inner_ny1
        gate scpfet [expr {$column - 0.075}] $py0 [expr {$column + 0.075}] $inner_py1
    }
    rect poly [expr {$c3 - 0.075}] [expr {$py0 - 0.13}] [expr {$c3 + 0.075}] 2.915
    gate scpfet [expr {$c3 - 0.075}] $py0 [expr {$c3 + 0.075}] $inner_py1

    # Draw the output inverter's gate
    rect poly [expr {$c4 - 0.075}] [expr {$ny0 - 0.13}] [expr {$c4 + 0.075}] [expr {$out_py1 + 0.13}]
    gate scnfet [expr {$c4 - 0.075}] $ny0 [expr {$c4 + 0.075}] $out_ny1
    gate scpfet [expr {$c4 - 0.075}] $py0 [expr {$c4 + 0.075}] $out_py1

    # Tie the sources to the straps
    via ndiffc $x0 0.49
    rect locali [expr {$x0 - 0.165}] 0.405 [expr {$x0 + 0.165}] 0.575
    rect locali [expr {$x0 - 0.085}] 0 [expr {$x0 + 0.085}] 0.575
    via pdiffc $x1 $inner_py
    rect locali [expr {$x1 - 0.085}] [expr {$inner_py - 0.165}] [expr {$x1 + 0.085}] 3.33
    foreach y {0.49 0.87} {
        via ndiffc $x3 $y
    }
    rect locali [expr {$x3 - 0.085}] 0 [expr {$x3 + 0.085}] 1.035
    foreach y {2.05 2.43} {
        via pdiffc $x3 $y
    }
    rect locali [expr {$x3 - 0.085}] 1.885 [expr {$x3 + 0.085}] 3.33

    # Take b_n from the nFET between B and A up the left edge to the B inverter's pFET
    # It runs low over the nFETs, so that the pins of B and A keep the space between the rows.
    foreach y {0.49 0.83} {
        via ndiffc $x1 $y
    }
    rect locali [expr {$x1 - 0.085}] 0.325 [expr {$x1 + 0.085}] 0.995
    rect locali 0.085 0.745 [expr {$x1 + 0.085}] 0.915
    rect locali 0.085 0.745 0.255 2.305
    via pdiffc $x0 $inner_py
    rect locali [expr {$x0 - 0.085}] [expr {$inner_py - 0.165}] [expr {$x0 + 0.085}] [expr {$inner_py + 0.165}]
    rect locali 0.085 [expr {$inner_py - 0.165}] $x0 [expr {$inner_py + 0.165}]

    # Join the pass node's two rows over the keeper's gate, right of pin A
    foreach y {0.49 0.87} {
        via ndiffc $x2 $y
    }
    rect locali [expr {$x2 - 0.085}] 0.325 [expr {$x2 + 0.085}] 1.04
    via pdiffc $x2 $inner_py
    rect locali [expr {$x2 - 0.085}] [expr {$inner_py - 0.165}] [expr {$x2 + 0.085}] [expr {$inner_py + 0.165}]
    set lane [expr {$c3 - 0.105}]
    rect locali [expr {$x2 - 0.085}] 0.87 [expr {$lane + 0.17}] 1.04
    rect locali $lane 0.87 [expr {$lane + 0.17}] [expr {$inner_py + 0.085}]
    rect locali [expr {$x2 - 0.085}] [expr {$inner_py - 0.165}] [expr {$lane + 0.17}] [expr {$inner_py + 0.085}]

    # Contact the output inverter's gate between the rows and join it to the pass node
    set out_y 1.525
    rect poly [expr {$c4 - 0.135}] [expr {$out_y - 0.165}] [expr {$c4 + 0.135}] [expr {$out_y + 0.165}]
    via polycont $c4 $out_y
    rect locali [expr {$c4 - 0.085}] [expr {$out_y - 0.165}] [expr {$c4 + 0.085}] [expr {$out_y + 0.165}]
    rect locali $lane [expr {$out_y - 0.085}] [expr {$c4 + 0.085}] [expr {$out_y + 0.085}]

    # Contact the output drain and run X up the right edge
    # Between the rows only the edge strap is drawn, to keep 0.17 um from the gate contact.
    foreach y {0.49 0.87} {
        via ndiffc $x4 $y
    }
    foreach y {2.05 2.43} {
        via pdiffc $x4 $y
    }
    rect locali [expr {$x4 - 0.085}] 0.325 2.315 1.04
    rect locali [expr {$x4 - 0.085}] 1.885 2.315 2.915
    set x_pin {2.145 0.315 2.315 3.015}
    rect locali {*}$x_pin

    # Contact the keeper's gate above the pFET row, left of the output pFET
    # The contact sits 0.235 um from the output pFET (licon.9) and clears the corner of the A gate by 0.21 um
    # (poly.2), and its link to X runs on met1 because VPWR crosses below it.
    set keeper_x 1.235
    set keeper_y 2.75
    rect poly [expr {$keeper_x - 0.135}] [expr {$keeper_y - 0.165}] [expr {$keeper_x + 0.135}] [expr {$keeper_y + 0.165}]
    via polycont $keeper_x $keeper_y
    rect locali [expr {$keeper_x - 0.085}] [expr {$keeper_y - 0.165}] [expr {$keeper_x + 0.085}] [expr {$keeper_y + 0.165}]
    met1_link $keeper_y $keeper_x $x4

    # Contact the B and A gates between the rows, each under its pin
    set in_y 1.38
    set b_x $c1
    set a_x [expr {$c2 + 0.06}]
    foreach x [list $b_x $a_x] {
        rect poly [expr {$x - 0.135}] [expr {$in_y - 0.165}] [expr {$x + 0.135}] [expr {$in_y + 0.165}]
        via polycont $x $in_y
    }
    set b_pin [list [expr {$b_x - 0.085}] 1.21 [expr {$b_x + 0.085}] 1.75]
    set a_pin [list [expr {$a_x - 0.085}] 1.21 [expr {$a_x + 0.085}] 1.75]
    rect locali {*}$b_pin
    rect locali {*}$a_pin

    # Label the ports in the PDK's order
    pin A locali {*}$a_pin 1 input signal
    pin B locali {*}$b_pin 2 input signal
    set next [supplies 3]
    pin X locali {*}$x_pin $next output signal
}
