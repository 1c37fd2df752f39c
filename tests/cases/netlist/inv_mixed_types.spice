.subckt imvt_case__inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.615 nf=1 mult=1 m=1
XMP2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.615 nf=1 mult=1 m=1
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 mult=1 m=1
.ends
