# xnor2_1 layout

namespace eval ::pusheet::draw {
    begin xnor2_1 7 logic

    # Set the gate and contact columns
    # From left to right: output inverter, B inverter, the transmission gates of b_n and b_p,
    # the b_n inverter and the A inverter.
    set x1 0.26
    set c1 0.47
    set x2 0.68
    set c2 0.955
    set x3 1.23
    set c3 1.44
    set x4 1.65
    set c4 1.86
    set x5 2.07
    set c5 2.41
    set x6 2.65
    set c6 2.89
    set x7 3.10
    set right 3.225

    # Set the diffusion rows
    # Right of the B inverter the nFETs sit 0.28 um higher, so that poly carrying A can run
    # below them, and the pFETs start at the nwell's lowest allowed edge.
    set ny0 0.315
    set ny1 0.735
    set out_ny1 1.015
    set inner_ny0 0.595
    set inner_ny1 1.015
    set out_py0 2.12
    set py1 3.015
    set b_py1 2.675
    set inner_py0 1.845
    set inner_py1 2.625

    # Draw the diffusion with each device's rows reaching 0.25 um past its gate (poly.7)
    rect ndiff 0.135 $ny0 0.795 $out_ny1
    rect ndiff 0.135 $ny0 1.285 $ny1
    rect ndiff 1.105 $inner_ny0 $right $inner_ny1
    rect pdiff 0.135 $out_py0 0.805 $py1
    rect pdiff 0.135 $out_py0 1.285 $b_py1
    rect pdiff 1.105 $inner_py0 $right $inner_py1

    # Draw the output inverter's and the B inverter's gates
    foreach column [list $c1 $c2] {
        rect poly [expr {$column - 0.075}] 0.185 [expr {$column + 0.075}] 3.145
    }

    # Run A as poly below the nFETs and above the pFETs to the A inverter's gate
    # The lanes sit on the poly setback of 0.105 um, so they clear a flipped row's poly by 0.21 um.
    rect poly [expr {$c3 - 0.075}] 0.105 [expr {$c6 + 0.075}] 0.255
    rect poly [expr {$c4 - 0.075}] 3.075 [expr {$c6 + 0.075}] 3.225
    rect poly [expr {$c6 - 0.075}] 0.105 [expr {$c6 + 0.075}] 3.225

    # Split the transmission gates, with A on the nFET of b_n's gate and the pFET of b_p's and a_n on the other two
    rect poly [expr {$c3 - 0.075}] 0.105 [expr {$c3 + 0.075}] [expr {$inner_ny1 + 0.13}]
    rect poly [expr {$c4 - 0.075}] [expr {$inner_py0 - 0.13}] [expr {$c4 + 0.075}] 3.225
    rect poly [expr {$c3 - 0.075}] 1.355 [expr {$c3 + 0.075}] 3.155
    rect poly [expr {$c4 - 0.075}] [expr {$inner_ny0 - 0.13}] [expr {$c4 + 0.075}] 1.505
    rect poly [expr {$c3 - 0.075}] 1.355 [expr {$c4 + 0.075}] 1.505

    # Draw the b_n inverter's gate between the A lanes
    rect poly [expr {$c5 - 0.075}] [expr {$inner_ny0 - 0.13}] [expr {$c5 + 0.075}] [expr {$inner_py1 + 0.13}]

    # Mark the transistors
    gate scnfet [expr {$c1 - 0.075}] $ny0 [expr {$c1 + 0.075}] $out_ny1
    gate scpfet [expr {$c1 - 0.075}] $out_py0 [expr {$c1 + 0.075}] $py1
    gate scnfet [expr {$c2 - 0.075}] $ny0 [expr {$c2 + 0.075}] $ny1
    gate scpfet [expr {$c2 - 0.075}] $out_py0 [expr {$c2 + 0.075}] $b_py1
    foreach column [list $c3 $c4 $c5 $c6] {
        gate scnfet [expr {$column - 0.075}] $inner_ny0 [expr {$column + 0.075}] $inner_ny1
        gate scpfet [expr {$column - 0.075}] $inner_py0 [expr {$column + 0.075}] $inner_py1
    }

    # Contact the output drain, two cuts in each row
    foreach y {0.48 0.85} {
        via ndiffc $x1 $y
    }
    foreach y {2.28 2.85} {
        via pdiffc $x1 $y
    }
    rect locali 0.175 0.315 0.345 1.015
    rect locali 0.175 2.115 0.345 3.03
    rect locali 0.085 0.315 0.255 3.03

    # Tie the shared source of the output and B inverters to the straps
    via ndiffc $x2 0.525
    via pdiffc $x2 2.455
    via pdiffc $x2 2.795
    rect locali [expr {$x2 - 0.165}] 0 [expr {$x2 + 0.165}] 0.61
    rect locali [expr {$x2 - 0.165}] 2.37 [expr {$x2 + 0.165}] 3.33

    # Contact the inner nets and join their n and p sides
    # Under a_n's contact the straps end 0.175 um below its li1, one cut lower than elsewhere.
    foreach column [list $x3 $x4 $x5] top [list 2.41 2.41 2.455] {
        via ndiffc $column 0.74
        via pdiffc $column 2.05
        via pdiffc $column $top
        rect locali [expr {$column - 0.085}] 0.555 [expr {$column + 0.085}] [expr {$top + 0.165}]
    }

    # Tie the shared source of the b_n and A inverters to the straps
    via ndiffc $x6 0.74
    via pdiffc $x6 2.455
    rect locali [expr {$x6 - 0.085}] 0 [expr {$x6 + 0.085}] 0.905
    rect locali [expr {$x6 - 0.085}] 2.29 [expr {$x6 + 0.085}] 3.33

    # Contact a_n in both rows and join the two on met1, clear of the A pin
    via ndiffc $x7 0.74
    via pdiffc $x7 2.455
    rect locali [expr {$x7 - 0.165}] 0.655 [expr {$x7 + 0.165}] 0.825
    rect locali [expr {$x7 - 0.165}] 2.37 [expr {$x7 + 0.165}] 2.92
    via viali $x7 0.74
    rect metal1 [expr {$x7 - 0.145}] 0.625 [expr {$x7 + 0.145}] 0.855
    rect metal1 [expr {$x7 - 0.07}] 0.74 [expr {$x7 + 0.07}] 2.835

    # Contact the B inverter's gate left of it, just above the output nFET
    set first_x 0.89
    rect poly [expr {$first_x - 0.135}] 1.125 [expr {$c2 + 0.065}] 1.455
    via polycont $first_x 1.29
    set b_pin [list [expr {$first_x - 0.085}] 0.84 [expr {$first_x + 0.085}] 2.12]
    rect locali {*}$b_pin

    # Bring the pass node to the output gate on met1, above the B contact
    rect poly 0.375 1.635 0.645 1.965
    via polycont 0.51 1.80
    rect locali 0.425 1.58 0.595 1.965
    met1_link 1.665 0.51 $x4

    # Contact a_n above the pFET of b_n's gate and take it to the A inverter's drain on met1
    rect poly [expr {$c3 - 0.135}] 2.825 [expr {$c3 + 0.135}] 3.155
    via polycont $c3 2.99
    rect locali [expr {$c3 - 0.165}] 2.75 [expr {$c3 + 0.165}] 3.075
    met1_link 2.835 $c3 $x7

    # Contact the b_n inverter's gate and bring b_n to it on met1
    # The landing on the gate is turned upright to leave room for the A pin's landings.
    rect poly [expr {$c5 - 0.135}] 1.125 [expr {$c5 + 0.135}] 1.455
    via polycont $c5 1.29
    rect locali [expr {$c5 - 0.085}] 1.125 [expr {$c5 + 0.085}] 1.455
    via viali $x3 1.295
    via viali $c5 1.295
    rect metal1 [expr {$x3 - 0.145}] 1.18 [expr {$x3 + 0.145}] 1.41
    rect metal1 [expr {$c5 - 0.115}] 1.15 [expr {$c5 + 0.115}] 1.44
    rect metal1 $x3 1.225 $c5 1.365

    # Contact the A inverter's gate for pin A
    rect poly [expr {$c6 - 0.135}] 1.235 [expr {$c6 + 0.135}] 1.565
    via polycont $c6 1.40
    set a_pin [list [expr {$c6 - 0.225}] 1.21 [expr {$c6 + 0.085}] 2.12]
    rect locali {*}$a_pin

    # Label the ports in the PDK's order
    pin A locali {*}$a_pin 1 input signal
    pin B locali {*}$b_pin 2 input signal
    set next [supplies 3]
    pin Y locali 0.085 0.315 0.255 3.03 $next output signal
}
