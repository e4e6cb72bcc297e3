# Rows for results.test: one bounded above, one below, one both ways, and one
# of the ramp bench, whose run column names its supply ramp.
[[spec]]
name = "power"
figure = "wake.p_mw"
max = 7.5
unit = "mW"

[[spec]]
name = "tuning_high"
figure = "tune.f_hi_ghz"
min = 2.4835
unit = "GHz"

[[spec]]
name = "function_typ"
figure = "wake.f_ghz"
min = 2.400
max = 2.4835
unit = "GHz"

[[spec]]
name = "pushing"
figure = "push.mhz_per_v"
max = 100
stretch = true

[[spec]]
name = "ready_guard_ramp"
figure = "ramp.bad_ns"
max = 0
unit = "ns"
