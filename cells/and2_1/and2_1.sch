v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {B inverter} 60 -300 0 0 0.3 0.3 {}
T {GDI gate} 260 -300 0 0 0.3 0.3 {}
T {keeper} 460 -300 0 0 0.3 0.3 {}
T {output inverter} 660 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=M1
W=0.79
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
C {devices/lab_pin.sym} 80 150 0 0 {name=l1 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 120 120 2 0 {name=l2 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 120 180 2 0 {name=l3 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 120 150 2 0 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=M2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 120 -180 2 0 {name=l6 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 120 -120 2 0 {name=l7 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 120 -150 2 0 {name=l8 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M3
W=0.79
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
C {devices/lab_pin.sym} 280 150 0 0 {name=l9 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 120 2 0 {name=l10 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 320 180 2 0 {name=l11 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 320 150 2 0 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=M4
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l13 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 -180 2 0 {name=l14 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 320 -120 2 0 {name=l15 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 320 -150 2 0 {name=l16 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=M5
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l17 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 520 -180 2 0 {name=l18 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 520 -120 2 0 {name=l19 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 520 -150 2 0 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=M6
W=0.935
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
C {devices/lab_pin.sym} 680 150 0 0 {name=l21 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 720 120 2 0 {name=l22 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 720 180 2 0 {name=l23 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 720 150 2 0 {name=l24 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=M7
W=0.84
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
C {devices/lab_pin.sym} 680 -150 0 0 {name=l25 sig_type=std_logic lab=pass}
C {devices/lab_pin.sym} 720 -180 2 0 {name=l26 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 720 -120 2 0 {name=l27 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 720 -150 2 0 {name=l28 sig_type=std_logic lab=VPB}
C {devices/ipin.sym} 100 350 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 100 390 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 100 430 0 0 {name=p3 lab=VGND}
C {devices/iopin.sym} 100 470 0 0 {name=p4 lab=VNB}
C {devices/iopin.sym} 100 510 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} 100 550 0 0 {name=p6 lab=VPWR}
C {devices/opin.sym} 100 590 0 0 {name=p7 lab=X}
