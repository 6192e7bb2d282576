include = "signoff/gums.limits.toml"
name    = "gums"

[[cell]]
name  = "gums_wddlff_1"
cells = ["gums_dffr_1"]
