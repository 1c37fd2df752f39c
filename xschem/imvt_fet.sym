v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="tcleval(@spiceprefix@name @pinlist sky130_fd_pr__[imvt::drawn_type @type @w ] W=[expr round(@w * @nf * 1000) / 1000.0 ] L=@l nf=@nf )"
template="name=M1 type=nfet_01v8 w=0.42 l=0.15 nf=1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 7.5 -22.5 7.5 22.5 {}
L 4 -20 0 2.5 0 {}
L 4 2.5 -15 2.5 15 {}
L 4 20 -30 20 -17.5 {}
L 4 20 17.5 20 30 {}
L 4 7.5 -17.5 20 -17.5 {}
L 4 7.5 17.5 20 17.5 {}
L 4 7.5 0 20 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=inout}
T {d} 22.5 -27.5 0 0 0.15 0.15 {}
T {s} 22.5 17.5 0 0 0.15 0.15 {}
T {b} 22.5 -7.5 0 0 0.15 0.15 {}
T {g} -17.5 -12.5 0 0 0.15 0.15 {}
T {@name} -5 -30 0 1 0.2 0.2 {}
T {@type} 30 -15 0 0 0.2 0.2 {}
T {w=@w l=@l nf=@nf} 30 2.5 0 0 0.2 0.2 {}
