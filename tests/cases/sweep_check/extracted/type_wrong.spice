* type_wrong, extracted by Magic
.subckt type_wrong G D S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
Cw0 B D 6.338e-17
Cw1 B untied_substrate 2.5964e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends type_wrong
