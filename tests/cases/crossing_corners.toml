
[[corner]]
name = "ss_cold_high"
process = "ss"
vdd = 1.6
temp = -40
res = "high"
cap = "high"
params = {vcm = 0.9}

[[corner]]
name = "ff_hot_low_supply"
process = "ff"
vdd = 1.6
temp = 85
res = "high"
cap = "high"
params = {vcm = 0.9}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 2.0
temp = -40
res = "high"
cap = "low"
params = {vcm = 0.9}

[[corner]]
name = "ss_passives_high"
process = "ss"
vdd = 1.8
temp = 27
res = "high"
cap = "high"
params = {vcm = 0.9}

[[corner]]
name = "ff_passives_low"
process = "ff"
vdd = 1.8
temp = 27
res = "low"
cap = "low"
params = {vcm = 0.9}
