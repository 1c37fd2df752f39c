# cells of another table are not the library's
[[cell]]
cells = ["imvt_m__inv_1"]

[library]
layout = "build/gds/{cell}.gds"
cells = ["imvt_s__inv_1", "imvt_f__inv_1"]
