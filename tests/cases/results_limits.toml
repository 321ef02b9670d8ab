kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -20

[[spec]]
name = "function"
figure = "function.error_pct"
max = 2.0
unit = "% FS"
cell = "core"
at = {vin = [-0.15, 0.17]}

[[spec]]
name = "startup"
figure = "startup.error_pct"
max = 2.0
unit = "% FS"
cell = "core"

[[spec]]
name = "dc_gain"
figure = "gain.min_db"
min = 65
unit = "dB"
cell = "core"
at = {temp = [-20, 85]}

[[spec]]
name = "noise"
figure = "noise.input_uv"
max = 60
unit = "uV rms"
cell = "core"
at = {temp = 85}

[[spec]]
name = "power_stretch"
figure = "power.column_uw"
max = 300
unit = "uW"
stretch = true
corners = ["tt"]

[[spec]]
name = "snr"
figure = "snr.snr_db"
min = 68
unit = "dB"

[[spec]]
name = "decimator_bench"
figure = "decimator.mismatches"
max = 0
corners = ["tt"]
