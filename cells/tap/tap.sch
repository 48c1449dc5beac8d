v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The ntap and ptap tie the wells to VPWR and VGND in the layout,
so the tap has no VPB or VNB port of its own.} 80 100 0 0 0.25 0.25 {}
C {devices/iopin.sym} 100 60 0 0 {name=p1 lab=VGND}
C {devices/iopin.sym} 100 -60 0 0 {name=p2 lab=VPWR}
