# ==============================================================================
# demo.toml  small configuration for the datasheet tests
# ==============================================================================
include = ["signoff/demo.limits.toml"]

[[cell]]
name      = "ring"
extracted = "build/layout/ring_merged.spice"

[[bench]]
name    = "lane"
cell    = ["ring", "rx_amp"]
command = "python3 benches/lane.py lane"

[[bench]]
name    = "model"
cell    = ["ring", "rx_amp"]
command = "python3 benches/lane.py model"

[[bench]]
name = "amp"
deck = "benches/amp.sp"
cell = "rx_amp"

[[spec]]
name   = "amp_gain"
figure = "amp.amp_gain_625"
min    = 2
at     = {temp = [-40, 125]}
about  = "amplifier gain at 625 MHz"

[[spec]]
name   = "amp_cm_offset"
figure = "amp.amp_cm_offset_mv"
min    = -140
max    = 140
unit   = "mV"
about  = "amplifier common mode less the trip point"

[[spec]]
name   = "model_wander"
figure = "model.wander_uipp"
max    = 0.08
unit   = "UIpp"
about  = "sampling-phase wander in tracking"

[[bench]]
name = "sampler"
deck = "benches/sampler.sp"
cell = "sampler"
