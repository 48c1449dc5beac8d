v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock phases} 60 -300 0 0 0.3 0.3 {}
T {data input} 460 -300 0 0 0.3 0.3 {}
T {master latch} 860 -300 0 0 0.3 0.3 {}
T {slave latch} 1860 -300 0 0 0.3 0.3 {}
T {output} 2660 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=M1
W=0.98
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
C {devices/lab_pin.sym} 80 150 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 120 2 0 {name=l2 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 120 180 2 0 {name=l3 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 120 150 2 0 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=M2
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
C {devices/lab_pin.sym} 80 -150 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 -180 2 0 {name=l6 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 120 -120 2 0 {name=l7 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 120 -150 2 0 {name=l8 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M3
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
C {devices/lab_pin.sym} 280 150 0 0 {name=l9 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 320 120 2 0 {name=l10 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 320 180 2 0 {name=l11 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 320 150 2 0 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=M4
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
C {devices/lab_pin.sym} 280 -150 0 0 {name=l13 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 320 -180 2 0 {name=l14 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 320 -120 2 0 {name=l15 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 320 -150 2 0 {name=l16 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=M5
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
C {devices/lab_pin.sym} 480 150 0 0 {name=l17 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 520 120 2 0 {name=l18 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 520 180 2 0 {name=l19 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 520 150 2 0 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=M6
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
C {devices/lab_pin.sym} 480 -150 0 0 {name=l21 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 520 -180 2 0 {name=l22 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 520 -120 2 0 {name=l23 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 520 -150 2 0 {name=l24 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=M7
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
C {devices/lab_pin.sym} 680 150 0 0 {name=l25 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 720 120 2 0 {name=l26 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 720 180 2 0 {name=l27 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 720 150 2 0 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=M8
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
C {devices/lab_pin.sym} 680 -150 0 0 {name=l29 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 720 -180 2 0 {name=l30 sig_type=std_logic lab=d_n}
C {devices/lab_pin.sym} 720 -120 2 0 {name=l31 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 720 -150 2 0 {name=l32 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=M9
W=0.55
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
C {devices/lab_pin.sym} 880 150 0 0 {name=l33 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 920 120 2 0 {name=l34 sig_type=std_logic lab=master_n}
C {devices/lab_pin.sym} 920 180 2 0 {name=l35 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 920 150 2 0 {name=l36 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=M10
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
C {devices/lab_pin.sym} 880 -150 0 0 {name=l37 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 920 -180 2 0 {name=l38 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 920 -120 2 0 {name=l39 sig_type=std_logic lab=master_n}
C {devices/lab_pin.sym} 920 -150 2 0 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=M11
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
C {devices/lab_pin.sym} 1080 150 0 0 {name=l41 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 1120 120 2 0 {name=l42 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1120 180 2 0 {name=l43 sig_type=std_logic lab=master_stack_n}
C {devices/lab_pin.sym} 1120 150 2 0 {name=l44 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=M12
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
C {devices/lab_pin.sym} 1280 150 0 0 {name=l45 sig_type=std_logic lab=master_n}
C {devices/lab_pin.sym} 1320 120 2 0 {name=l46 sig_type=std_logic lab=master_stack_n}
C {devices/lab_pin.sym} 1320 180 2 0 {name=l47 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1320 150 2 0 {name=l48 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -150 0 0 {name=M13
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
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l49 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 1120 -180 2 0 {name=l50 sig_type=std_logic lab=master_stack_p}
C {devices/lab_pin.sym} 1120 -120 2 0 {name=l51 sig_type=std_logic lab=master}
C {devices/lab_pin.sym} 1120 -150 2 0 {name=l52 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -150 0 0 {name=M14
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
C {devices/lab_pin.sym} 1280 -150 0 0 {name=l53 sig_type=std_logic lab=master_n}
C {devices/lab_pin.sym} 1320 -180 2 0 {name=l54 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1320 -120 2 0 {name=l55 sig_type=std_logic lab=master_stack_p}
C {devices/lab_pin.sym} 1320 -150 2 0 {name=l56 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=M15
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
C {devices/lab_pin.sym} 1480 150 0 0 {name=l57 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 1520 120 2 0 {name=l58 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 1520 180 2 0 {name=l59 sig_type=std_logic lab=master_n}
C {devices/lab_pin.sym} 1520 150 2 0 {name=l60 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=M16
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
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l61 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 1520 -180 2 0 {name=l62 sig_type=std_logic lab=master_n}
C {devices/lab_pin.sym} 1520 -120 2 0 {name=l63 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 1520 -150 2 0 {name=l64 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1700 150 0 0 {name=M17
W=1.0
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
C {devices/lab_pin.sym} 1680 150 0 0 {name=l65 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 1720 120 2 0 {name=l66 sig_type=std_logic lab=slave_n}
C {devices/lab_pin.sym} 1720 180 2 0 {name=l67 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1720 150 2 0 {name=l68 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -150 0 0 {name=M18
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
C {devices/lab_pin.sym} 1680 -150 0 0 {name=l69 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 1720 -180 2 0 {name=l70 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1720 -120 2 0 {name=l71 sig_type=std_logic lab=slave_n}
C {devices/lab_pin.sym} 1720 -150 2 0 {name=l72 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1900 150 0 0 {name=M19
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
C {devices/lab_pin.sym} 1880 150 0 0 {name=l73 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 1920 120 2 0 {name=l74 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 1920 180 2 0 {name=l75 sig_type=std_logic lab=slave_stack_n}
C {devices/lab_pin.sym} 1920 150 2 0 {name=l76 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=M20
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
C {devices/lab_pin.sym} 2080 150 0 0 {name=l77 sig_type=std_logic lab=slave_n}
C {devices/lab_pin.sym} 2120 120 2 0 {name=l78 sig_type=std_logic lab=slave_stack_n}
C {devices/lab_pin.sym} 2120 180 2 0 {name=l79 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2120 150 2 0 {name=l80 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -150 0 0 {name=M21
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
C {devices/lab_pin.sym} 1880 -150 0 0 {name=l81 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 1920 -180 2 0 {name=l82 sig_type=std_logic lab=slave_stack_p}
C {devices/lab_pin.sym} 1920 -120 2 0 {name=l83 sig_type=std_logic lab=slave}
C {devices/lab_pin.sym} 1920 -150 2 0 {name=l84 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -150 0 0 {name=M22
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
C {devices/lab_pin.sym} 2080 -150 0 0 {name=l85 sig_type=std_logic lab=slave_n}
C {devices/lab_pin.sym} 2120 -180 2 0 {name=l86 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2120 -120 2 0 {name=l87 sig_type=std_logic lab=slave_stack_p}
C {devices/lab_pin.sym} 2120 -150 2 0 {name=l88 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2300 150 0 0 {name=M23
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
C {devices/lab_pin.sym} 2280 150 0 0 {name=l89 sig_type=std_logic lab=slave_n}
C {devices/lab_pin.sym} 2320 120 2 0 {name=l90 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2320 180 2 0 {name=l91 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2320 150 2 0 {name=l92 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -150 0 0 {name=M24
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
C {devices/lab_pin.sym} 2280 -150 0 0 {name=l93 sig_type=std_logic lab=slave_n}
C {devices/lab_pin.sym} 2320 -180 2 0 {name=l94 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2320 -120 2 0 {name=l95 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2320 -150 2 0 {name=l96 sig_type=std_logic lab=VPB}
C {devices/ipin.sym} 100 350 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} 100 390 0 0 {name=p2 lab=D}
C {devices/iopin.sym} 100 430 0 0 {name=p3 lab=VGND}
C {devices/iopin.sym} 100 470 0 0 {name=p4 lab=VNB}
C {devices/iopin.sym} 100 510 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} 100 550 0 0 {name=p6 lab=VPWR}
C {devices/opin.sym} 100 590 0 0 {name=p7 lab=Q}
