# Label case: pin labels of the library's built cells moved onto other conductors of their own film

# Each move names the cell, the label, where the build puts it and where it goes, in database units.
set label_moves {
    tgmux2_1 A1 {2930 1482} {2590 1482} "A1 onto the li1 strip of another net beside its own"
    tgmux2_1 A1 {2930 1482} {2930 2000} "A1 along its own li1, off its pin shape"
    xnor2_1 VGND {1680 0} {1680 3330} "VGND onto the VPWR rail at the top edge"
    xnor2_1 VGND {1680 0} {400 0} "VGND along its own rail"
}
