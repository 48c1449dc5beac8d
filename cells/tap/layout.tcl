# tap layout

namespace eval ::pusheet::draw {
    begin tap 1 tap

    # Tie the substrate to VGND through a ptap above the lower rail
    rect psubdiff 0.155 0.315 0.325 0.735
    via psubdiffcont 0.24 0.52
    rect locali 0.155 0 0.325 0.685

    # Tie the nwell to VPWR through an ntap below the upper rail
    rect nsubdiff 0.155 2.595 0.325 3.015
    via nsubdiffcont 0.24 2.81
    rect locali 0.155 2.645 0.325 3.33

    supplies 1 0
}
