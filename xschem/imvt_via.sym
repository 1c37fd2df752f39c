v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="* @name\\\\: imvt::via @from to @to @orientation on @#net:net_name"
template="name=V1 from=li1 to=met1 orientation=h"
}
V {}
S {}
E {}
L 4 -20 0 0 0 {}
L 4 0 -10 20 -10 {}
L 4 20 -10 20 10 {}
L 4 20 10 0 10 {}
L 4 0 10 0 -10 {}
L 4 0 -10 20 10 {}
L 4 0 10 20 -10 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=net dir=inout}
T {net} -17.5 -12.5 0 0 0.15 0.15 {}
T {@name} 0 -25 0 0 0.2 0.2 {}
T {@from to @to @orientation} 25 -5 0 0 0.2 0.2 {}
