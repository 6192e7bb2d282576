include = "signoff/gums.limits.toml"
name    = "gums"

[library]
layout    = "build/gds/{cell}.gds"
schematic = "cdl/{cell}.cdl"

[[cell]]
name  = "gums_wddlff_1"
cells = ["gums_dffr_1"]
