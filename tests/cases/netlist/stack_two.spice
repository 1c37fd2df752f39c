.subckt imvt_case__nand3_1 A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMP2 VPWR B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMN1 Y A net1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 mult=1 m=1
XMN2 net1 B net2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 mult=1 m=1
XMN3 net2 C VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 mult=1 m=1
XMN4 Y A net3 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 mult=1 m=1
XMN5 net3 B net4 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 mult=1 m=1
XMN6 net4 C VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 mult=1 m=1
.ends
