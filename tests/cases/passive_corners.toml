
[[corner]]
name = "ss_passives_high"
process = "ss"
vdd = 1.8
temp = 27
res = "high"
cap = "high"
params = {vcm = 0.9}

[[corner]]
name = "ss_passives_low"
process = "ss"
vdd = 1.8
temp = 27
res = "low"
cap = "low"
params = {vcm = 0.9}

[[corner]]
name = "ff_passives_high"
process = "ff"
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
