* p_n2, extracted by Magic
.subckt p_n2 G D S B
X0 S G D B sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
.ends p_n2
