* p_n1, extracted by Magic
.subckt p_n1 G D S B
X0 S G D B sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 l=0.15
Cw0 B D 6.338e-17
.ends p_n1
