* tgmux2_1 stand-in whose pass node settles with a 20 ns time constant
.subckt tgmux2_1 A0 A1 S VGND VNB VPB VPWR X
Bdrive drive VGND V = V(VPWR,VGND) * (V(S,VGND) > V(VPWR,VGND) / 2
+ ? (V(A1,VGND) > V(VPWR,VGND) / 2 ? 0 : 1)
+ : (V(A0,VGND) > V(VPWR,VGND) / 2 ? 0 : 1))
Rslow drive pass 20k
Cslow pass VGND 1p
Bout X VGND V = V(VPWR,VGND) - V(pass,VGND)
.ends
