include = "signoff/primitives.limits.toml"

[library]
cells = [
    "diffpair_pfet_w1_l1_f2",
    # a comment with brackets [like this] and a "quoted" name
    "mirror_nfet_w2_l2_u2_r1x1",  # trailing comment ]
]
