# benches for the test of dabris.typical: one misses a row, one cannot run, one prints no figure
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["halfer"]
schematic = "cells/{cell}.spice"
layout = ""

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = -20

[[bench]]
name = "divider"
deck = "benches/divider.sp"

[[bench]]
name = "broken"
deck = "benches/broken.sp"

[[bench]]
name = "silent"
deck = "benches/silent.sp"

[[spec]]
name = "half"
figure = "divider.half_v"
min = 0.7
unit = "V"

[[spec]]
name = "ratio"
figure = "divider.ratio"
min = 0.4

[[spec]]
name = "broken_mid"
figure = "broken.mid_v"
max = 1
unit = "V"

[[spec]]
name = "silent_mid"
figure = "silent.mid_v"
max = 1
unit = "V"
