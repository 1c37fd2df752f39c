include = "signoff/central.limits.toml"

[spice]
options = "gmin=1e-15 reltol=1e-4"

[library]
options = "not this one"
