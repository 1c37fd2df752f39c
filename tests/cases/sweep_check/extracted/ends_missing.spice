* ends_missing, extracted by Magic
.subckt ends_missing G D S B
X0 D G S B sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
Cw0 B D 6.338e-17
