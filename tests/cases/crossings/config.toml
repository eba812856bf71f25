# ------------------------------------------------------------------------------
# config.toml: the test limits, one crossing and a row of its own
# ------------------------------------------------------------------------------
include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "ss_lowrc_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "op1db"
figure = "model.op1db_dbm"
min = 2
unit = "dBm"
