[library]
cells = ["imvt_f__inv_1", "imvt_f__inv_1"]
