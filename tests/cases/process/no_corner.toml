kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "dc_gain"
min = 66
