# A row whose limit is no number
[[spec]]
name = "gbw"
figure = "loop.gbw_mhz"
min = twenty
max = 30
