* imvt_m__inv_1 only
.subckt imvt_m__inv_1 A VGND VNB VPB VPWR Y
R1 Y VGND 1k
.ends imvt_m__inv_1
