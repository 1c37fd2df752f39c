include = "signoff/central.limits.toml"

[library]
cells = ["imvt_f__inv_1"]
