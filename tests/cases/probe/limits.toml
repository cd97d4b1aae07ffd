kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {iref = 50e-6}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
params = {iref = 47.5e-6}

[[corner]]
name = "skewed"
process = "sf"
vdd = 1.08
temp = 125
hbt = "bcs"

[[corner]]
name = "unknown_process"
process = "qq"
vdd = 1.2
temp = 27

[[corner]]
name = "no_supply"
process = "tt"
temp = 27

[[corner]]
name = "unknown_res"
process = "tt"
vdd = 1.2
temp = 27
res = "high"
