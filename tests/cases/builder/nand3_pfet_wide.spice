* The pfets are wider than the row holds
.subckt imvt_m__nand3_1 A B C VGND VNB VPB VPWR Y
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 nf=1 mult=1 m=1
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 nf=1 mult=1 m=1
XMP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 nf=1 mult=1 m=1
XMN1 Y A inner1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 mult=1 m=1
XMN2 inner1 B inner2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 mult=1 m=1
XMN3 inner2 C VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
.ends
