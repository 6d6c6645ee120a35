# A row without a name
[[spec]]
figure = "loop.gbw_mhz"
min = 20
