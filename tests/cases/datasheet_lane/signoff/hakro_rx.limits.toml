# ==============================================================================
# hakro_rx.limits.toml  corners and specification rows of the whole-sheet test
# ==============================================================================
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 25

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.71
temp    = 125

[[spec]]
name   = "prbs7_errors"
figure = "lane.errors"
max    = 0
unit   = "bits"

[[spec]]
name   = "prbs7_bits_compared"
figure = "lane.bits_compared"
min    = 254
unit   = "bits"

[[spec]]
name    = "eye_height"
figure  = "lane.eye_height_mv"
min     = 150
corners = ["ss"]
unit    = "mV"

[[spec]]
name    = "eye_width"
figure  = "lane.eye_width_ui"
min     = 0.5
corners = ["ss"]
unit    = "UI"

[[spec]]
name   = "model_eye_agreement"
figure = "lane.eye_height_error_pct"
max    = 20
unit   = "%"

[[spec]]
name    = "energy_per_bit"
figure  = "lane.energy_pj_per_bit"
max     = 24
corners = ["tt"]
unit    = "pJ/bit"

[[spec]]
name   = "lock_time"
figure = "model.lock_time_us"
max    = 60
unit   = "us"

[[spec]]
name   = "error_rate_estimate"
figure = "model.ber"
max    = 1e-12
