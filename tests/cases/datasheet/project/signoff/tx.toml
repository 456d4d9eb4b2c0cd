# test input of the datasheet generator
include = "signoff/tx.limits.toml"

[[bench]]
name = "lane"
command = "bench/lane.sh"
cell = ["tx_ckbuf", "tx_drvleg"]

[[bench]]
name = "zout"
command = "bench/zout/run.sh"
cell = ["tx_replica", "tx_drvleg"]

[[bench]]
name = "model"
command = "bench/model/run.sh"
cell = ["tx_replica", "tx_drvleg"]

[[bench]]
name = "logic"
command = "bench/logic/run.sh"
no_corners = "test input"

[[spec]]
name = "zout_pullup_ss_cold"
figure = "zout.pullup_ohm"
min = 45
max = 55
unit = "ohm"
corners = ["ss"]
at = {temp = [-40]}
reason = "test input"
about = "Pull-up impedance, slow process at -40 C (transistors)"
