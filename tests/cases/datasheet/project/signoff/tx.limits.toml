# test input of the datasheet generator: the corners of the slice and a few rows of each kind

kind = "models"
kit = "asap7"

[models]
no_liberty = "test input"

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
unit = "bits"
about = "PRBS-7 errors (transistors)"

[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 40
unit = "mV"
corners = ["ss"]
reason = "test input"
about = "Far-end eye height (transistors)"

[[spec]]
name = "energy"
figure = "lane.energy_pj_per_bit"
max = 0.8
unit = "pJ/bit"
corners = ["tt"]
reason = "test input"
about = "Energy per bit (transistors)"

[[spec]]
name = "model_agreement"
figure = "lane.eye_height_error_pct"
max = 20
unit = "%"
about = "Model against lane"

[[spec]]
name = "zout_pullup"
figure = "zout.pullup_ohm"
min = 45
max = 55
unit = "ohm"
about = "Pull-up impedance (transistors)"

[[spec]]
name = "train_cold_long"
figure = "model.train_cold_long_us"
max = 50
unit = "us"
about = "Cold training, long channel (model)"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
unit = "cases"
corners = ["tt"]
reason = "test input"
about = "Failed logic cases"

[[spec]]
name = "flow_derate"
figure = "flow.derate_pct"
min = 5
unit = "%"
corners = ["tt"]
reason = "test input"
about = "Derate of the flow"

[[spec]]
name = "ber_long_estimate"
figure = "model.log10_ber_long"
max = -12
unit = "log10"
stretch = true
about = "Estimated error rate (model)"
