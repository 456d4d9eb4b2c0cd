[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { vs = 0.45, rscale = 1.0, cscale = 1.0 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
params = { vs = 0.4275, rscale = 1.2, cscale = 1.2 }

[[spec]]
name = "prbs_errors"
temp = 105
