# Three corners for the coupling check

[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "ss_hot"
process = "ss"

[[corner]]
name = "ff_cold"
process = "ff"

[[spec]]
name = "cap_ratio"
