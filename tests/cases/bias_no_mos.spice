* bias_no_mos: a subcircuit of capacitors only
.subckt no_mos A VGND VPWR Y
Cw0 A VGND 4.768e-17
Cw1 VPWR Y 1.2759e-16
.ends no_mos
