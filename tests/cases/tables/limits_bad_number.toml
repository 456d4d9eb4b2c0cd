[[corner]]
name = "tt"
process = "tt"
vdd = 0.7O
temp = 25
params = { vs = 0.45, rscale = 1.0, cscale = 1.0 }
