[[corner]]
name = "sf"
process = "sf"
vdd = 0.70
temp = 25
params = { vs = 0.45, rscale = 1.0, cscale = 1.0 }
