include = "signoff/central.limits.toml"

[spice]
options = gmin=1e-15
