v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {each output holds the other's device on} 60 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=M1
W=0.78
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
C {devices/lab_pin.sym} 80 -150 0 0 {name=l1 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 120 -180 2 0 {name=l2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 120 -120 2 0 {name=l3 sig_type=std_logic lab=HI}
C {devices/lab_pin.sym} 120 -150 2 0 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=M2
W=0.42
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
C {devices/lab_pin.sym} 80 150 0 0 {name=l5 sig_type=std_logic lab=HI}
C {devices/lab_pin.sym} 120 120 2 0 {name=l6 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 120 180 2 0 {name=l7 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 120 150 2 0 {name=l8 sig_type=std_logic lab=VNB}
C {devices/iopin.sym} 100 350 0 0 {name=p1 lab=VGND}
C {devices/iopin.sym} 100 390 0 0 {name=p2 lab=VNB}
C {devices/iopin.sym} 100 430 0 0 {name=p3 lab=VPB}
C {devices/iopin.sym} 100 470 0 0 {name=p4 lab=VPWR}
C {devices/opin.sym} 100 510 0 0 {name=p5 lab=HI}
C {devices/opin.sym} 100 550 0 0 {name=p6 lab=LO}
