kind = "models"

[[spec]]
name = "prbs_errors"
max = 0
