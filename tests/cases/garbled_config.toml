include = "signoff/primitives.limits.toml"

[library]
cells = "diffpair_pfet_w4_l0p35_f2"
