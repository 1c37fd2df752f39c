* p_n1, extracted by Magic
.subckt p_n1 G D S B
X0 S G D B sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X1 D G S B sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
Cw0 B D 6.338e-17
Cw3 B untied_substrate 2.5964e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends p_n1
