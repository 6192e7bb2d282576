include = "signoff/gums.limits.toml"
name    = "gums"

[library]
cells  = []
layout = "build/gds/{cell}.gds"
