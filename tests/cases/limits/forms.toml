include = "signoff/central.limits.toml"   # top-level key

[library]
cells = [
    "imvt_f__inv_1",   # a comment inside the array
    "imvt__tap_1",
]
about = "a # inside quotes stays"

[[spec]]
name = "first"
max = 1.2
stretch = true

[[spec]]
name = "second"
corners = ["tt", "ss"]
