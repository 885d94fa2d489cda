# Datasheet test case: six rows of the specification at its three corners

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "range_high_adaptive"
figure = "tuning.fmax_adaptive_mhz"
min = 800
unit = "MHz"
about = "highest frequency (band 15, fine 63), adaptive bias; transistors"

[[spec]]
name = "overlap_adaptive_mismatch"
figure = "tuning.overlap_adaptive_pct"
min = 20
samples = 3
corners = ["tt"]
reason = "mismatch is sampled at the typical corner"
unit = "%"
about = "band overlap under device mismatch, every sample, adaptive bias; transistors"

[[spec]]
name = "droop_fallback"
figure = "droop.fallback_shift_pct"
max = 2
unit = "%"
about = "|frequency change| of the fourth cycle after the same step, constant-gm bias; transistors"

[[spec]]
name = "relock_adaptive_stretch"
figure = "model.relock_adaptive_us"
max = 0.8
stretch = true
unit = "us"
about = "stretch: relock within 0.8 us, adaptive mode; model"

[[spec]]
name = "model_agreement"
figure = "lock.step_agree_pct"
max = 20
unit = "%"
about = "model against transistors on the loop's response to a frequency step; model and transistors"

[[spec]]
name = "logic_power"
figure = "flow.power_mw"
max = 0.5
corners = ["tt"]
reason = "the flow reports power from the typical library"
unit = "mW"
about = "power of the routed logic at 800 MHz (N = 32), typical library; OpenROAD"
