* xor2_1 stand-in whose output follows A after 100 ps and B after 200 ps
.subckt xor2_1 A B VGND VNB VPB VPWR X
Ta A VGND a_late VGND Z0=50 TD=100p
Ra a_late VGND 50
Tb B VGND b_late VGND Z0=50 TD=200p
Rb b_late VGND 50
Bout X VGND V = V(VPWR,VGND) * (V(a_late,VGND) > V(VPWR,VGND) / 2
+ ? (V(b_late,VGND) > V(VPWR,VGND) / 2 ? 0 : 1)
+ : (V(b_late,VGND) > V(VPWR,VGND) / 2 ? 1 : 0))
.ends
