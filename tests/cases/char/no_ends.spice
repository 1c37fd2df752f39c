* imvt_f__inv_1 cut short
.subckt imvt_f__inv_1 A VGND VNB VPB VPWR Y
R1 Y VGND 1k
C1 A VGND 1f
