# corners as the limits file states them, with a spec row after them
kind = "models"

[models]
no_liberty = "transistor-level slice"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { vs = 0.45, rscale = 1.0, cscale = 1.0 }

[[corner]]
name = "ss"   # slow
process = "ss"
vdd = 0.665
temp = 105
params = { vs = 0.4275, rscale = 1.2, cscale = 1.2 }

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = { vs = 0.4725, rscale = 0.8, cscale = 0.8 }

[[spec]]
name = "prbs_errors"
figure = "lane.errors"
max = 0
temp = 999
