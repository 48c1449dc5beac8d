# or2_1 layout

namespace eval ::pusheet::draw {
    begin or2_1 6 logic

    # Set the gate and contact columns
    # From left to right: B inverter, GDI gate of A, the keeper's B and X devices, output inverter.
    set x0 0.30
    set c1 0.51
    set x1 0.72
    set c2 0.93
    set x2 1.27
    set c3 1.55
    set c4 1.97
    set x3 2.18
    set c5 2.39
    set x4 2.60
    set right 2.725

    # Set the diffusion rows
    # Every nFET shares one row of the keeper's width. The B inverter's and the GDI pFETs stop low enough
    # for a poly lane along the top edge to join the keeper's B gate to the B inverter's.
    set ny0 0.315
    set ny1 0.735
    set py0 1.845
    set inner_py1 2.735
    set out_py0 1.87
    set py1 3.015

    # Draw the diffusion
    rect ndiff 0.175 $ny0 $right $ny1
    rect pdiff 0.155 $py0 [expr {$x2 + 0.125}] $inner_py1
    rect pdiff [expr {$x3 - 0.125}] $out_py0 $right $py1

    # Draw the B inverter's gate and the keeper's B gate, joined by the lane along the top edge
    # The lane sits on the poly setback, 0.105 um from the top edge, and clears the A gate's end by 0.21 um.
    foreach column [list $c1 $c3] {
        rect poly [expr {$column - 0.075}] [expr {$ny0 - 0.13}] [expr {$column + 0.075}] 3.225
    }
    rect poly [expr {$c1 - 0.075}] 3.075 [expr {$c3 + 0.075}] 3.225
    gate scnfet [expr {$c1 - 0.075}] $ny0 [expr {$c1 + 0.075}] $ny1
    gate scpfet [expr {$c1 - 0.075}] $py0 [expr {$c1 + 0.075}] $inner_py1
    gate scnfet [expr {$c3 - 0.075}] $ny0 [expr {$c3 + 0.075}] $ny1

    # Draw the A gate across both rows
    rect poly [expr {$c2 - 0.075}] [expr {$ny0 - 0.13}] [expr {$c2 + 0.075}] [expr {$inner_py1 + 0.13}]
    gate scnfet [expr {$c2 - 0.075}] $ny0 [expr {$c2 + 0.075}] $ny1
    gate scpfet [expr {$c2 - 0.075}] $py0 [expr {$c2 + 0.075}] $inner_py1

    # Draw the keeper's X gate, which ends at its contact between the rows
    set keeper_y 1.05
    rect poly [expr {$c4 - 0.075}] [expr {$ny0 - 0.13}] [expr {$c4 + 0.075}] $keeper_y
    gate scnfet [expr {$c4 - 0.075}] $ny0 [expr {$c4 + 0.075}] $ny1

    # Draw the output inverter's gate
    rect poly [expr {$c5 - 0.075}] [expr {$ny0 - 0.13}] [expr {$c5 + 0.075}] [expr {$py1 + 0.13}]
    gate scnfet [expr {$c5 - 0.075}] $ny0 [expr {$c5 + 0.075}] $ny1
    gate scpfet [expr {$c5 - 0.075}] $out_py0 [expr {$c5 + 0.075}] $py1

    # Tie the sources to the straps
    set ny [expr {($ny0 + $ny1) / 2.0}]
    foreach x [list $x1 $x3] {
        via ndiffc $x $ny
        rect locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [expr {$ny + 0.165}]
    }
    via pdiffc $x0 2.57
    rect locali [expr {$x0 - 0.085}] 2.405 [expr {$x0 + 0.085}] 3.33
    foreach y {2.06 2.44 2.82} {
        via pdiffc $x3 $y
    }
    rect locali [expr {$x3 - 0.085}] 1.895 [expr {$x3 + 0.085}] 3.33

    # Take b_n from the left nFET up the left edge and under VPWR's contacts to the pFET between B and A
    via ndiffc $x0 $ny
    rect locali [expr {$x0 - 0.085}] [expr {$ny - 0.165}] [expr {$x0 + 0.085}] [expr {$ny + 0.165}]
    rect locali 0.085 [expr {$ny - 0.165}] $x0 [expr {$ny + 0.165}]
    rect locali 0.085 [expr {$ny - 0.165}] 0.255 2.145
    via pdiffc $x1 2.06
    rect locali 0.085 1.975 [expr {$x1 + 0.165}] 2.145
    via pdiffc $x1 2.44
    rect locali [expr {$x1 - 0.085}] 1.975 [expr {$x1 + 0.085}] 2.605

    # Join the pass node's two rows right of pin A
    set lane [expr {$x2 - 0.025}]
    via ndiffc $x2 $ny
    rect locali [expr {$x2 - 0.085}] [expr {$ny - 0.165}] [expr {$x2 + 0.085}] [expr {$ny + 0.165}]
    foreach y {2.06 2.44} {
        via pdiffc $x2 $y
    }
    rect locali [expr {$x2 - 0.165}] 1.975 [expr {$x2 + 0.165}] 2.525
    rect locali $lane [expr {$ny - 0.165}] [expr {$lane + 0.17}] 2.525

    # Contact the output inverter's gate high between the rows and join it to the pass node
    # The run to the pass node passes above the keeper's X contact, where that gate has ended.
    set out_x [expr {$c5 - 0.02}]
    set out_y 1.55
    rect poly [expr {$out_x - 0.135}] [expr {$out_y - 0.165}] [expr {$out_x + 0.135}] [expr {$out_y + 0.165}]
    via polycont $out_x $out_y
    rect locali [expr {$out_x - 0.085}] [expr {$out_y - 0.165}] [expr {$out_x + 0.085}] [expr {$out_y + 0.165}]
    rect locali $lane [expr {$out_y - 0.085}] [expr {$out_x + 0.085}] [expr {$out_y + 0.085}]

    # Contact the output drain and run X up the right edge
    via ndiffc $x4 $ny
    foreach y {2.06 2.44 2.82} {
        via pdiffc $x4 $y
    }
    rect locali [expr {$x4 - 0.085}] [expr {$ny - 0.165}] 2.795 [expr {$ny + 0.165}]
    rect locali [expr {$x4 - 0.085}] 1.895 2.795 2.985
    set x_pin [list 2.625 [expr {$ny - 0.165}] 2.795 $py1]
    rect locali {*}$x_pin

    # Contact the keeper's X gate below the output gate's contact and run it to X
    rect poly [expr {$c4 - 0.135}] [expr {$keeper_y - 0.165}] [expr {$c4 + 0.135}] [expr {$keeper_y + 0.165}]
    via polycont $c4 $keeper_y
    rect locali [expr {$c4 - 0.165}] [expr {$keeper_y - 0.085}] 2.795 [expr {$keeper_y + 0.085}]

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
