# dfxtp_1 layout

namespace eval ::pusheet::draw {
    begin dfxtp_1 17 logic

    # Set the gate and contact columns
    # From left to right: the clk_p inverter, the D inverter, the master's transmission gate and
    # clocked inverter, the master inverter, the slave's transmission gate and clocked inverter,
    # the slave inverter, then apart from them the output inverter and the CLK inverter.
    set clk_p_x 0.26
    set g1 0.60
    set r1 0.84
    set g2 1.08
    set d_n_x 1.42
    set g3 1.76
    set master_x 2.10
    set g4 2.44
    set g5 2.92
    set r2 3.16
    set g6 3.40
    set master_n_x 3.74
    set g7 4.08
    set slave_x 4.42
    set g8 4.76
    set g9 5.24
    set r3 5.48
    set g10 5.72
    set slave_n_x 6.06
    set q_x 6.58
    set g11 6.92
    set r4 7.16
    set g12 7.40
    set clk_n_x 7.74

    # Draw the nFET diffusion: 0.42 um in the chain, taller under the inverters that drive clk_p, master_n, slave_n, Q and clk_n
    rect ndiff 0.135 0.315 6.185 0.735
    rect ndiff 0.135 0.315 0.925 1.055
    rect ndiff 3.075 0.315 3.725 0.865
    rect ndiff 5.395 0.315 6.185 1.315
    rect ndiff 6.455 0.315 7.245 1.055
    rect ndiff 7.075 0.315 7.865 1.295

    # Draw the pFET diffusion: 0.42 um under the clocked inverters, 0.78 um or 1.12 um elsewhere
    rect pdiff 0.135 2.595 6.185 3.015
    rect pdiff 0.135 1.895 0.925 3.015
    rect pdiff 0.135 2.235 2.225 3.015
    rect pdiff 3.075 2.235 4.545 3.015
    rect pdiff 5.395 2.235 6.185 3.015
    rect pdiff 6.455 1.895 7.865 3.015

    # Draw the full-height gates
    foreach column [list $g1 $g2 $g5 $g6 $g9 $g10 $g11 $g12] {
        rect poly [expr {$column - 0.075}] 0.185 [expr {$column + 0.075}] 3.145
    }

    # Split the transmission gates and the clock gates of the clocked inverters
    # The upper half of each transmission gate joins the lower half of its clocked inverter's
    # clock gate through a poly bar between the rows.
    foreach {left right} [list $g3 $g4 $g7 $g8] {
        rect poly [expr {$left - 0.075}] 0.185 [expr {$left + 0.075}] 1.175
        rect poly [expr {$left - 0.075}] 1.385 [expr {$left + 0.075}] 3.145
        rect poly [expr {$right - 0.075}] 0.185 [expr {$right + 0.075}] 1.535
        rect poly [expr {$right - 0.075}] 1.745 [expr {$right + 0.075}] 3.145
        rect poly [expr {$left - 0.075}] 1.385 [expr {$right + 0.075}] 1.535
    }

    # Mark the transistors
    foreach {column n_top p_bottom} [list $g1 1.055 1.895 $g2 0.735 2.235 $g3 0.735 2.235 $g4 0.735 2.595 \
            $g5 0.735 2.595 $g6 0.865 2.235 $g7 0.735 2.235 $g8 0.735 2.595 $g9 0.735 2.595 \
            $g10 1.315 2.235 $g11 1.055 1.895 $g12 1.295 1.895] {
        gate scnfet [expr {$column - 0.075}] 0.315 [expr {$column + 0.075}] $n_top
        gate scpfet [expr {$column - 0.075}] $p_bottom [expr {$column + 0.075}] 3.015
    }

    # Contact the straps of the inner nets and join their n and p sides
    foreach column [list $d_n_x $master_x $master_n_x $slave_x] {
        via ndiffc $column 0.525
        via pdiffc $column 2.455
        via pdiffc $column 2.795
        rect locali [expr {$column - 0.085}] 0.36 [expr {$column + 0.085}] 2.96
    }
    via ndiffc $slave_n_x 0.48
    via ndiffc $slave_n_x 0.85
    via pdiffc $slave_n_x 2.455
    via pdiffc $slave_n_x 2.795
    rect locali [expr {$slave_n_x - 0.085}] 0.315 [expr {$slave_n_x + 0.085}] 2.96

    # Contact the drains of the full-height stages, clk_p, Q and clk_n
    foreach column [list $clk_p_x $q_x $clk_n_x] {
        via ndiffc $column 0.48
        via ndiffc $column 0.85
        foreach y {2.07 2.455 2.84} {
            via pdiffc $column $y
        }
        rect locali [expr {$column - 0.085}] 0.315 [expr {$column + 0.085}] 3.005
    }

    # Tie the sources to the straps with one cut a side, so that li1 can pass between the rows
    foreach {column n_y p_y} [list $r1 0.48 2.84 $r2 0.525 2.805 $r3 0.525 2.805 $r4 0.48 2.84] {
        via ndiffc $column $n_y
        via pdiffc $column $p_y
        rect locali [expr {$column - 0.165}] 0 [expr {$column + 0.165}] [expr {$n_y + 0.085}]
        rect locali [expr {$column - 0.165}] [expr {$p_y - 0.085}] [expr {$column + 0.165}] 3.33
    }

    # Contact a gate with a poly pad and the li1 around its cut, and return that li1
    proc pad {x y bottom top} {
        rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
        via polycont $x $y
        set li1 [list [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top]
        rect locali {*}$li1
        return $li1
    }

    # Contact the gates that take a met1 net
    pad $g1 1.575 1.41 1.75
    pad $g3 1.01 0.845 1.75
    pad $g4 1.01 0.845 1.38
    pad $g4 1.91 1.58 2.075
    pad $g5 1.91 0.84 2.075
    pad $g6 1.91 1.745 2.12
    pad $g7 1.01 0.845 1.38
    pad $g7 1.91 1.58 2.075
    pad $g8 1.91 1.21 2.075
    pad $g9 1.91 0.84 2.075
    pad $g10 1.91 1.745 2.12
    pad $g11 1.575 0.84 1.74

    # Bring clk_p, clk_n and the latch nets across the cell on met1 tracks 2 to 5
    met1_link [::pusheet::track_y 3] $clk_p_x $g4 $g7 $g8
    met1_link [::pusheet::track_y 4] $g1 $g3 $g4 $g7 $clk_n_x
    met1_link [::pusheet::track_y 2] $g5 $master_n_x
    met1_link [::pusheet::track_y 2] $g9 $slave_n_x $g11
    met1_link [::pusheet::track_y 5] $master_x $g6
    met1_link [::pusheet::track_y 5] $slave_x $g10

    # Contact the input gates for pins D and CLK
    set d_pin [pad $g2 1.36 0.735 2.585]
    set clk_pin [pad $g12 1.575 0.735 2.585]

    # Label the ports in the PDK's order
    pin CLK locali {*}$clk_pin 1 input signal
    pin D locali {*}$d_pin 2 input signal
    set next [supplies 3]
    pin Q locali [expr {$q_x - 0.085}] 0.315 [expr {$q_x + 0.085}] 3.005 $next output signal
}
