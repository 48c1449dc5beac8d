* tgmux2_1 stand-in whose pass node has another name
.subckt tgmux2_1 A0 A1 S VGND VNB VPB VPWR X
Bmux mux VGND V = V(VPWR,VGND) * (V(S,VGND) > V(VPWR,VGND) / 2
+ ? (V(A1,VGND) > V(VPWR,VGND) / 2 ? 0 : 1)
+ : (V(A0,VGND) > V(VPWR,VGND) / 2 ? 0 : 1))
Bout X VGND V = V(VPWR,VGND) - V(mux,VGND)
.ends
