# ------------------------------------------------------------------------------
# limits.toml: two corners and five rows for the results tests
# ------------------------------------------------------------------------------
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "s21"
figure = "sp.s21_min_db"
min = 12
unit = "dB"

[[spec]]
name = "comp"
figure = "comp.gain_delta_db"
min = -1
max = 1
unit = "dB"

[[spec]]
name = "power"
figure = "startup.power_mw"
max = 90
unit = "mW"
corners = ["tt"]

[[spec]]
name = "s21_mc"
figure = "sp.s21_4g_db"
min = 12
unit = "dB"
samples = 3

[[spec]]
name = "s22"
figure = "sp.s22_max_db"
max = -10
unit = "dB"
stretch = true
