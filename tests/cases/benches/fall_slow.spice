* The fast stand-in falls slower than it rises, the mixed one rises slower, the slow one nearly
* evenly.
.subckt imvt_f__inv_1 A VGND VNB VPB VPWR Y
X1 A VGND VNB VPB VPWR Y switch_inverter up=8k down=12k input=2f low=40p high=40p
.ends imvt_f__inv_1
.subckt imvt_m__inv_1 A VGND VNB VPB VPWR Y
X1 A VGND VNB VPB VPWR Y switch_inverter up=9k down=6k input=2.5f low=30p high=2p
.ends imvt_m__inv_1
.subckt imvt_s__inv_1 A VGND VNB VPB VPWR Y
X1 A VGND VNB VPB VPWR Y switch_inverter up=10k down=11k input=3f low=2p high=1p
.ends imvt_s__inv_1
.subckt imvt_f__nand3_1 A B C VGND VNB VPB VPWR Y
X1 A B C VGND VNB VPB VPWR Y switch_nand3 up=8k down=12k input=2f low=8p high=40p
.ends imvt_f__nand3_1
.subckt imvt_m__nand3_1 A B C VGND VNB VPB VPWR Y
X1 A B C VGND VNB VPB VPWR Y switch_nand3 up=11k down=9k input=2f low=2p high=20p
.ends imvt_m__nand3_1
.subckt imvt_s__nand3_1 A B C VGND VNB VPB VPWR Y
X1 A B C VGND VNB VPB VPWR Y switch_nand3 up=9k down=10k input=2f low=1p high=2p
.ends imvt_s__nand3_1
