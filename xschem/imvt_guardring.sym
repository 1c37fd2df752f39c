v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="* @name\\\\: imvt::guardring @kind w=@w h=@h on @#ring:net_name"
template="name=R1 kind=p w=1 h=1"
}
V {}
S {}
E {}
L 4 -20 0 0 0 {}
L 4 0 -20 40 -20 {}
L 4 40 -20 40 20 {}
L 4 40 20 0 20 {}
L 4 0 20 0 -20 {}
L 4 7.5 -12.5 32.5 -12.5 {}
L 4 32.5 -12.5 32.5 12.5 {}
L 4 32.5 12.5 7.5 12.5 {}
L 4 7.5 12.5 7.5 -12.5 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=ring dir=inout}
T {ring} -17.5 -12.5 0 0 0.15 0.15 {}
T {@name} 0 -35 0 0 0.2 0.2 {}
T {@kind} 45 -15 0 0 0.2 0.2 {}
T {w=@w h=@h} 45 2.5 0 0 0.2 0.2 {}
