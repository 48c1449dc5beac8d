* tgmux2_1 stand-in whose pass node drifts 0.0022 of VDD a ns, just past the settle limit
.subckt tgmux2_1 A0 A1 S VGND VNB VPB VPWR X
Bpass pass VGND V = V(VPWR,VGND) * (2.2e6 * time + (V(S,VGND) > V(VPWR,VGND) / 2
+ ? (V(A1,VGND) > V(VPWR,VGND) / 2 ? 0.06 : 0.93)
+ : (V(A0,VGND) > V(VPWR,VGND) / 2 ? 0.02 : 0.97)))
Bout X VGND V = V(VPWR,VGND) - V(pass,VGND)
.ends
