[library]
cells = ["imvt_f__inv_1", "imvt_m__nand3_1", "imvt_s__inv_1"]
