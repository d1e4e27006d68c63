include = "project.toml"

[[corner]]
name = "c_one"
process = "ss"
vdd = 1.08
temp = -20
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "c_two"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
