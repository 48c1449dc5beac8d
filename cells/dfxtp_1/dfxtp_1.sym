v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
L 4 20 -60 20 -40 {}
L 4 -20 -60 -20 -40 {}
L 4 40 0 60 0 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=CLK dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=D dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=VGND dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VNB dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=VPB dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VPWR dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=Q dir=out}
T {@symname} 0 -15 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {CLK} -35 -20 0 0 0.15 0.15 {layer=7 vcenter=true}
T {D} -35 20 0 0 0.15 0.15 {layer=7 vcenter=true}
T {Q} 35 0 0 1 0.15 0.15 {layer=7 vcenter=true}
T {VPWR} -20 -35 0 0 0.15 0.15 {layer=7 hcenter=true}
T {VPB} 20 -35 0 0 0.15 0.15 {layer=7 hcenter=true}
T {VGND} -20 25 0 0 0.15 0.15 {layer=7 hcenter=true}
T {VNB} 20 25 0 0 0.15 0.15 {layer=7 hcenter=true}
