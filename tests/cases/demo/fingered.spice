* The middle nfet has two fingers in the series chain
.subckt demo_nand3_llh A B C VGND VNB VPB VPWR Y
XM1 Y A inner1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1
XM2 inner1 B inner2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=2
XM3 inner2 C VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XM4 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XM5 Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XM6 Y C VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
.ends
