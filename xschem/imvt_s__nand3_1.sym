v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -30 -30 30 {}
L 4 -30 -30 -10 -30 {}
L 4 -30 30 -10 30 {}
A 4 -10 0 30 270 180 {}
A 4 25 0 5 180 360 {}
L 4 -40 -20 -30 -20 {}
L 4 -40 0 -30 0 {}
L 4 -40 20 -30 20 {}
L 4 30 0 40 0 {}
L 4 -10 -40 -10 -30 {}
L 4 10 -40 10 -22.5 {}
L 4 -10 30 -10 40 {}
L 4 10 22.5 10 40 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=A dir=in}
B 5 -42.5 -2.5 -37.5 2.5 {name=B dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=C dir=in}
B 5 -12.5 37.5 -7.5 42.5 {name=VGND dir=inout}
B 5 7.5 37.5 12.5 42.5 {name=VNB dir=inout}
B 5 7.5 -42.5 12.5 -37.5 {name=VPB dir=inout}
B 5 -12.5 -42.5 -7.5 -37.5 {name=VPWR dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
T {A} -27.5 -25 0 0 0.15 0.15 {}
T {B} -27.5 -5 0 0 0.15 0.15 {}
T {C} -27.5 15 0 0 0.15 0.15 {}
T {Y} 37.5 -12.5 0 1 0.15 0.15 {}
T {VPWR} -12.5 -50 0 1 0.15 0.15 {}
T {VPB} 12.5 -50 0 0 0.15 0.15 {}
T {VGND} -12.5 42.5 0 1 0.15 0.15 {}
T {VNB} 12.5 42.5 0 0 0.15 0.15 {}
T {@name} 22.5 12.5 0 0 0.2 0.2 {}
T {@symname} -20 62.5 0 0 0.2 0.2 {}
