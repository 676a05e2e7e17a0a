kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {cwire = 0.15e-15}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = {cwire = 0.15e-15}

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = {cwire = 0.15e-15}

[[spec]]
name = "lock"
figure = "loop.lock_error_ps"
max = 2.0
unit = "ps"

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 15
max = 25
unit = "MHz"

[[spec]]
name = "ref_spur"
figure = "loop.ref_spur_dbc"
max = -32
unit = "dBc"

[[spec]]
name = "band_high"
figure = "osc.f_high_ghz"
min = 8.0
unit = "GHz"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 20
unit = "mW"
corners = ["tt"]
reason = "power is stated at the typical corner"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "failures"
corners = ["tt"]
reason = "the logic bench has no process corner"

[[spec]]
name = "logic_reset"
figure = "logic.unknown_outputs"
max = 0
unit = "outputs"
corners = ["tt"]
reason = "the reset test has no process corner"

[[spec]]
name = "kvco"
figure = "osc.kvco_ghz_per_v"
stretch = true
unit = "GHz/V"

[[spec]]
name = "jitter_stretch"
figure = "model.rj_ps"
max = 3.0
stretch = true
unit = "ps"
corners = ["ss"]

[[spec]]
name = "cold_start"
figure = "model.cold_start_us"
max = 7.0
unit = "us"
