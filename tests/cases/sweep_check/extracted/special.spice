* special, extracted by Magic
.subckt special G D S B
X0 D G S B sky130_fd_pr__special_nfet_01v8 ad=0.0954 pd=1.25 as=0.0954 ps=1.25 w=0.36 l=0.15
Cw0 B D 5.12e-17
Cw1 D G 3.904e-17
Cw2 G S 3.904e-17
Cw3 B untied_substrate 2.1337e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends special
