kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 85

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "lock_offset"
figure = "loop.offset_ps"
min = -100
max = 100
unit = "ps"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 50
unit = "mW"
corners = ["tt"]
reason = "power is set at the typical corner"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 2.0
unit = "ps"
corners = ["tt"]
reason = "jitter is set at the typical corner"

[[spec]]
name = "vco_phase_noise"
figure = "model.vco_noise_dbc"
max = -114
unit = "dBc/Hz"
corners = ["tt"]
stretch = true
reason = "noise is set at the typical corner"

[[spec]]
name = "bank_low"
figure = "vco.band_low_ghz"
max = 1.60
unit = "GHz"

[[spec]]
name = "static_phase_error"
figure = "pump.phase_error_ps"
min = -25
max = 25
unit = "ps"
samples = 3
corners = ["tt", "ss"]
reason = "mismatch"

[[spec]]
name = "logic_power"
figure = "flow.power_mw"
max = 50
unit = "mW"
corners = ["tt"]
reason = "power is set at the typical corner"

[[goal]]
figure = "total_power_mw"
value = "spec.power + spec.logic_power"
max = 50
