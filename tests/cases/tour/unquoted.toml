[library]
cells = ["imvt_f__inv_1", imvt_m__inv_1]
