[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
res = "typ"
cap = "typ"
