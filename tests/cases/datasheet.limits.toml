# ------------------------------------------------------------------------------
# datasheet.limits.toml          limits for the results table tests
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 25

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.62
temp    = -40

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.98
temp    = 125

[[corner]]
name    = "sf"
process = "sf"
vdd     = 1.62
temp    = 125

[[corner]]
name    = "fs"
process = "fs"
vdd     = 1.62
temp    = 125

[[spec]]
name    = "sense_fast"
figure = "sense.margin_sigma"
min     = 6
unit    = "sigma"
about   = "bitline split at sense enable over offset sigma, fast mode"
samples = 2
corners = ["tt", "ss", "ff", "sf", "fs"]

[[spec]]
name  = "model_access_fast"
figure = "model.access_error_pct"
max   = 15
unit  = "%"
about = "model read access against the extracted column, fast mode"

[[spec]]
name      = "snm_1v62"
figure = "snm.read_snm_mv"
min       = 100
unit      = "mV"
about     = "butterfly read SNM, mean minus 3 sigma"
samples   = 30
statistic = "3sigma"
corners   = ["tt", "ss", "ff", "sf", "fs"]

[[spec]]
name    = "leakage"
figure = "leak.ratio"
max     = 0.85
about   = "hybrid over all-lvt standby current, 125 C"
corners = ["tt"]

[[spec]]
name    = "leakage_stretch"
figure = "leak.ratio"
max     = 0.70
about   = "hybrid over all-lvt standby current (stretch)"
corners = ["tt"]
stretch = true

[[spec]]
name    = "active_power"
figure = "macro.power_mw"
max     = 0.6
unit    = "mW"
about   = "alternating writes and reads at 100 MHz"
corners = ["tt"]
