include = "limits.toml"

[[spec]]
name = "noise_row"
figure = "alpha.noise_mv"
max = 5
unit = "mV"
about = "Noise of alpha"

[[spec]]
name = "level_row"
figure = "beta.level"
max = 1
about = "Level of beta"

[[spec]]
name = "level_mismatch"
figure = "beta.level"
max = 1
samples = 4
about = "Level of beta over samples"

[[spec]]
name = "noise_stretch"
figure = "alpha.noise_mv"
max = 4
unit = "mV"
stretch = true
about = "Noise of alpha, stretch"
