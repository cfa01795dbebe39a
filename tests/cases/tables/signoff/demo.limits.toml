# Small limits file for the results-table tests

kind = "models"
kit = "sky130"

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
name = "gain"
figure = "tone.gain_db"
min = -1
max = 1
unit = "dB"
about = "Gain of a tone at f0"

[[spec]]
name = "f0_trimmed"
figure = "trim.f0_error_pct"
min = -0.5
max = 0.5
unit = "%"
about = "Trimmed f0 error, held over supply and temperature"
at = {vdd = [1.62, 1.98], temp = [-40, 85]}

[[spec]]
name = "offset"
figure = "offset.vout_mv"
min = -15
max = 15
unit = "mV"
about = "Output offset, 3 sigma of mismatch"
samples = 30
statistic = "3sigma"

[[spec]]
name = "ota_pm"
figure = "loop.pm_deg"
min = 60
unit = "deg"
about = "OTA phase margin"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 8
unit = "mW"
about = "Total power"
corners = ["tt"]
reason = "the power is set at typical alone"

[[spec]]
name = "model_f0"
figure = "model.f0_diff_pct"
min = -0.3
max = 0.3
unit = "%"
about = "Model f0 against transistors"
corners = ["tt"]
reason = "the model is compared at typical alone"

[[spec]]
name = "noise"
figure = "noise.vout_uvrms"
max = 300
unit = "uVrms"
about = "Output noise estimate"
stretch = true
