[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "gain_row"
figure = "alpha.gain_db"
min = 10
unit = "dB"
about = "Gain of alpha"
