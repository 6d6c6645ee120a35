# No corner here

[[spec]]
name = "cap_ratio"
