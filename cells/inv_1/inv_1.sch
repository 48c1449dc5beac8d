v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 0 160 0 {lab=A}
N 160 -80 160 0 {lab=A}
N 160 0 160 80 {lab=A}
N 160 -80 180 -80 {lab=A}
N 160 80 180 80 {lab=A}
N 220 -50 220 0 {lab=Y}
N 220 0 220 50 {lab=Y}
N 220 0 340 0 {lab=Y}
N 220 -140 220 -110 {lab=VPWR}
N 220 -140 340 -140 {lab=VPWR}
N 220 -80 340 -80 {lab=VPB}
N 220 80 340 80 {lab=VNB}
N 220 110 220 140 {lab=VGND}
N 220 140 340 140 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=M1
W=0.74
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -80 0 0 {name=M2
W=1.12
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/ipin.sym} 100 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 340 140 0 0 {name=p2 lab=VGND}
C {devices/iopin.sym} 340 80 0 0 {name=p3 lab=VNB}
C {devices/iopin.sym} 340 -80 0 0 {name=p4 lab=VPB}
C {devices/iopin.sym} 340 -140 0 0 {name=p5 lab=VPWR}
C {devices/opin.sym} 340 0 0 0 {name=p6 lab=Y}
