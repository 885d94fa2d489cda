# Datasheet test case: a configuration with one row of its own
include = "signoff/valtic.limits.toml"

[[spec]]
name = "range_high_adaptive_typical"
figure = "tuning.fmax_adaptive_mhz"
min = 800
unit = "MHz"
corners = ["tt"]
reason = "a fault's catch"
about = "range_high_adaptive at the typical corner; transistors"
