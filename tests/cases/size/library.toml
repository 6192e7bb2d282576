include = "signoff/gums.limits.toml"
name    = "gums"

[library]
layout    = "build/gds/{cell}.gds"
cells     = ["gums_dffr_1", "gums_wddlff_1"]
schematic = "cdl/{cell}.cdl"

[[cell]]
name  = "gums_wddlff_1"
cells = ["nokit_cell_1"]
