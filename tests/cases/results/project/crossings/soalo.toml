include = "signoff/soalo.toml"

# crossings of the specification's ranges (1.71 to 1.89 V, -40 to 85 C), each bench's nominal run once
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.71
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "tt_high"
process = "tt"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "tt_low"
process = "tt"
vdd = 1.8
temp = 27
res = "low"
cap = "low"

[[corner]]
name = "ss_low"
process = "ss"
vdd = 1.71
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ff_high"
process = "ff"
vdd = 1.89
temp = -40
res = "high"
cap = "high"
