v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 -40 60 40 60 {}
L 4 -40 -60 -40 60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 0 -40 0 {}
L 4 -60 40 -40 40 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
L 4 20 -80 20 -60 {}
L 4 -20 -80 -20 -60 {}
L 4 40 0 60 0 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=A0 dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=A1 dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=S dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=VGND dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VNB dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VPB dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VPWR dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=X dir=out}
T {@symname} 0 -15 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 45 -75 0 0 0.2 0.2 {}
T {A0} -35 -40 0 0 0.15 0.15 {layer=7 vcenter=true}
T {A1} -35 0 0 0 0.15 0.15 {layer=7 vcenter=true}
T {S} -35 40 0 0 0.15 0.15 {layer=7 vcenter=true}
T {X} 35 0 0 1 0.15 0.15 {layer=7 vcenter=true}
T {VPWR} -20 -55 0 0 0.15 0.15 {layer=7 hcenter=true}
T {VPB} 20 -55 0 0 0.15 0.15 {layer=7 hcenter=true}
T {VGND} -20 45 0 0 0.15 0.15 {layer=7 hcenter=true}
T {VNB} 20 45 0 0 0.15 0.15 {layer=7 hcenter=true}
